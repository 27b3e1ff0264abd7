* Three-node Gm-C image filter, fully differential, ideal transconductors and noise generators

* This ngspice knows no pi in .param expressions
.param two_pi = 6.283185307179586

* FILTER
.param gm1 = 0.735e-3
.param gm2 = 1.1e-3
.param gm3 = 1.2e-3
.param gm4 = 0.5e-3
.param c1 = 1.0e-12
.param c2 = 3.7e-12
.param cx = 0.3e-12
.param c3 = 0.25e-12
.param cd = 0.4e-12
.param gmd = 15e-3
.param gl = 4.5e-3
.param noise_factor = 3.2
.param drive_noise_factor = 3.0
.param load_noise_factor = 3.0
.param coupling_hz = 1e6

* FINITE CASE
.param finite_a0 = 40
.param finite_pole_hz = 1.5e9

* GATED CASE
.param gated_gate_c = 0.6e-12
.param gated_coupling_c = 4.8e-12

* Ideal filter transconductors and no gate capacitance. The finite and gated cases set these by
* alterparam, which keeps the line where it stands, so the values it reads are placed above.
.param inverse_a0 = 0
.param pole_tau = 0
.param coupling_c = 2e-12
.param gate_c = 0

.temp 85

* Current gm/2 (v(ip) - v(in)) into op and its opposite into on. The second pole is the node
* "pole", a noiseless 1 S conductance with pole_tau farads. Each side's noise is a 1 ohm
* resistor of its own, sensed with sqrt(gamma gm) A/V, which gives 4kT gamma gm at the output.
.subckt transconductor ip in op on gm=1e-3 gamma=1 inverse_a0=0 pole_tau=0
Gpole 0 pole ip in 1
Gpole_load pole 0 pole 0 1
Cpole pole 0 {pole_tau}
Gp 0 op pole 0 {gm/2}
Gn on 0 pole 0 {gm/2}

* output conductance
Gop op 0 op 0 {gm*inverse_a0}
Gon on 0 on 0 {gm*inverse_a0}

* noise
Rnoise_p noise_p 0 1
Gnoise_p 0 op noise_p 0 {sqrt(gamma*gm)}
Rnoise_n noise_n 0 1
Gnoise_n 0 on noise_n 0 {sqrt(gamma*gm)}
.ends

* Ideal common-mode feedback with no differential effect. Without it the common mode of D, X
* and out has no path to ground in the ideal case.
.subckt common_mode p n gcm=1e-3
Gpp p 0 p 0 {gcm/2}
Gpn p 0 n 0 {gcm/2}
Gnp n 0 p 0 {gcm/2}
Gnn n 0 n 0 {gcm/2}
.ends

* INPUT AND AC COUPLING
Vin drive 0 dc 0 ac 1
Einp inp 0 drive 0 0.5
Einn inn 0 drive 0 -0.5
Ccoupling_p inp gp {coupling_c}
Ccoupling_n inn gn {coupling_c}
Rbias_p gp 0 {1/(two_pi*coupling_hz*coupling_c)}
Rbias_n gn 0 {1/(two_pi*coupling_hz*coupling_c)}
Cgate_p gp 0 {gate_c}
Cgate_n gn 0 {gate_c}

* DRIVE
Xdrive gp gn dp dn transconductor gm={gmd} gamma={drive_noise_factor}
Xload dn dp dp dn transconductor gm={gl} gamma={load_noise_factor}
Cd_p dp 0 {cd}
Cd_n dn 0 {cd}
Xcommon_d dp dn common_mode

* NODE X
C1_p xp 0 {c1}
C1_n xn 0 {c1}
Cx_p xp 0 {cx}
Cx_n xn 0 {cx}
Xgm1 dp dn xp xn transconductor gm={gm1} gamma={noise_factor} inverse_a0={inverse_a0} pole_tau={pole_tau}
Xgm2 outn outp xp xn transconductor gm={gm2} gamma={noise_factor} inverse_a0={inverse_a0} pole_tau={pole_tau}
Xcommon_x xp xn common_mode

* NODE OUT
C2_p dp outp {c2}
C2_n dn outn {c2}
C3_p outp 0 {c3}
C3_n outn 0 {c3}
Xgm3 xp xn outp outn transconductor gm={gm3} gamma={noise_factor} inverse_a0={inverse_a0} pole_tau={pole_tau}
Xgm4 outn outp outp outn transconductor gm={gm4} gamma={noise_factor} inverse_a0={inverse_a0} pole_tau={pole_tau}
Xcommon_out outp outn common_mode

.control
foreach case ideal finite gated
  strcmp differs $case finite
  if $differs = 0
    alterparam inverse_a0 = {1/finite_a0}
    alterparam pole_tau = {1/(two_pi*finite_pole_hz)}
    reset
  end
  strcmp differs $case gated
  if $differs = 0
    alterparam inverse_a0 = 0
    alterparam pole_tau = 0
    alterparam coupling_c = {gated_coupling_c}
    alterparam gate_c = {gated_gate_c}
    reset
  end

  * differential gain on a 1 MHz grid
  ac lin 71 40meg 110meg
  let gain = v(outp, outn) / v(drive)
  let gain_db = db(gain)
  let phase_deg = ph(gain) * 180 / pi
  foreach index 0 20 28 48 70
    let mhz = real(frequency[$index]) / 1e6
    let value = gain_db[$index]
    echo "{$case}_gain_db_$&mhz = $&value"
    let value = phase_deg[$index]
    echo "{$case}_phase_deg_$&mhz = $&value"
  end

  * input-referred differential noise over the band
  noise v(outp, outn) vin lin 11 87.5meg 108meg
  * noise leaves the integrated plot current, the spectrum is the one before it
  setplot previous
  let index = 0
  while index < length(inoise_spectrum)
    let khz = frequency[index] / 1e3
    let value = inoise_spectrum[index]
    echo "{$case}_noise_$&khz = $&value"
    let index = index + 1
  end
end
quit
.endc
.end
