Behavioural model and synthesis
===============================

The filter is modelled as the half circuit of the fully differential block, with three nodes. The
drive cell puts gmd v(in) into node D, which carries the load gL, its own capacitance and the bottom
plate of C2. Node X holds C1 and the currents of gm1 (from D) and gm2 (from out). Node out holds C3,
the top plate of C2 and the currents of gm3 (from X) and gm4 (from out). The input is AC-coupled
through a series capacitor and a bias conductance. From node D to out this is the biquad of the FM
receiver thesis (equation 3.5.1), and node D is solved with the rest, never taken as an ideal source.

Every transconductor of the filter can carry a DC gain A0, as an output conductance gm/A0 at its
output node, and a second pole, as gm/(1 + s/wp2). This is the behavioural transconductance of the
thesis (figure 3.4.6). Each transconductor may have a second pole of its own, negative for a lead,
and nodes X and out may carry a measured conductance in place of gm/A0. Each transconductor puts a noise current of 4kT gamma gm at its output node,
with gamma given for the filter transconductors, the drive pairs and the drive load. The two halves
are independent, so the input-referred differential noise density is sqrt(2) times that of the
half circuit.

The model is a small nodal network (``badger_sizer/network.py``) solved at every frequency, with
element values that may be arrays, so that the synthesis solves thousands of candidates at once.
The thesis biquad (``badger_sizer/model.py``, class ``Biquad``) is built on the same network, with
its closed forms for the pole and zero (table 3.4.1), the value choices of equations 3.4.16 to 3.4.19,
the non-ideal integrator of equations 3.4.3 to 3.4.6, and cascades of buffered sections.

Measurements
------------

The figures are measured as the benches of the specification table will measure them
(``badger_sizer/measure.py``):

- flatness is the gain maximum minus the gain minimum from 87.5 to 108 MHz, the band edges
  interpolated,
- the notch is the gain minimum within 6 % either side of the design notch, and its depth is the
  gain at 98 MHz minus that minimum. A minimum on the first or last sample inside the window is no
  notch and gives 0 dB, so that an AC-coupled roll-off or a notch pushed out of the window (C1
  halved) never counts as one,
- noise is the root-mean-square average of the input density over the band.

The tests hold the notch finder against analytic responses: an ideal notch at 62 MHz, the same behind
a 1 MHz coupling corner with the sweep from 1 kHz, the same with C1 halved (depth 0 dB), a notch
moved up 1.22 times as half the C1 units move it when the array is 70 % of node X (depth 0 dB),
notches just inside and just outside each edge of the window, and two notches of unequal depth in
both orders (``tests/test_measure.py``). The synthesis moves the window with the whole response
over its frequency tolerance, and the thesis reproduction keeps a window of 40 to 87.5 MHz below
its 100 MHz carrier.

Agreement with ngspice
----------------------

``tests/cases/three_node.sp`` is an ngspice deck of the fully differential network, written apart
from the model, with ideal transconductors, capacitors and noise generators made of resistors sensed
by transconductors. It runs twice, once with ideal transconductors and once with a DC gain of 40 and
a second pole at 1.5 GHz drawn as an RC node. ``tests/test_spice_agreement.py`` asks for the gain
within 0.1 dB and the phase within 1 degree at five frequencies, and the band noise within 0.2 dB. In
the run of 2026-12-20 that wrote the test the largest differences were 4e-5 dB in gain, 5e-4 degrees
in phase and 3e-6 dB in noise, the resolution of ngspice's printed numbers. The same comparison fails
with gm3 doubled and with the differential factor of 2 left out of the noise.

Reproduction of the thesis
--------------------------

The cases of ``tests/cases/thesis.toml`` are values read from the FM receiver thesis, each with its
table or equation and a tolerance: 1 % for an exact design value, half a unit of the last printed
digit for a printed result. ``badger-sizer model`` computes each case and writes the table below.

The model reproduces the value choices of section 3.4.2, the integrators of annex A.3.4.4, the second
version of section 3.5.1 and the LNA gain behind equation A.3.4.11. It misses where the thesis rounds
or truncates a printed number, and it does not reproduce figure 3.4.7 with the parasitics of
table 3.4.4. Their excess phase of 2 to 7 degrees at 100 MHz takes the pole Q of a section from 5 to
between 7.5 and about 40, and the minimum makes the section unstable. The thesis calls such lags
unacceptable (section 3.4.4.d) and cancels them with the trimmed capacitors of table 3.4.5, which
the text gives no model for, and the figure's curves are not in our copy of the text.

.. include:: model/reproduction.rst

.. figure:: model/first_version.png

   First version, three sections, table 3.4.2 with the table 3.4.4 parasitics. Made by
   ``badger-sizer model``.

.. figure:: model/second_version.png

   Second version, one section, tables 3.5.1 to 3.5.3. Made by ``badger-sizer model``.

Synthesis
---------

``badger-sizer synthesize`` chooses the number of sections, the unit counts of gm1 to gm4 (gm2
equal to gm3, as in the thesis), of C1 and of C2, and gmd and gL. Its assumptions are in
``design/synthesis.toml``. The transconductors are those that the integrator bench measured,
through ``design/measured.toml`` (doc/integrator_phase.rst): each one's lag into an AC short at the
design notch becomes its second pole, and the conductances and capacitances of nodes X and out are
spread over the gm_unit instances on each node, with the cells' own MiM capacitors following the
MiM corner. The noise factor, gm/ID and the exponent of gm against current are still estimates. The
wiring of the arrays is taken per unit from the extraction of the first-cut arrays
(``doc/cap_arrays.rst``), and the MiM unit from the kit's law at each capacitor corner.

The search runs in four steps:

1. every set of unit counts (gm1 up to twice gm2, gm4 up to gm2) whose ideal biquad, node
   capacitances included, has its zero in the image band (60.9 to 75.1 MHz), its pole from 66 to
   92 MHz and its pole Q from 1.8 to 5, with gL at
   1.5 to 3 times 2 pi 98 MHz C2 and gmd set for 10 dB from the input to node D at 98 MHz,
2. the current estimate at cap_high on its trim, and the band noise at cap_low and 85 C, each
   within its budget (3.2 mA and 9 nV/sqrt(Hz), below the rows of 4 mA and 12 nV/sqrt(Hz)),
3. the flatness and notch rows on the nominal corner at the ends of the tolerance, which shortlists
   the best 300,
4. both rows at the nominal, cap_low and cap_high corners, each with the filter gm trimmed to put
   the pole back, every gm/C scaled from -6 % to +6 % in 1 % steps, and the zero's 1/Qz at the
   typical value and moved, through the lag of gm1, to the lowest and highest that the integrator
   bench measured over the corners.

The choice has the largest worst-case margin of the two rows. Margins within 0.01 dB of each other
are a tie, which the lower current breaks. The unit counts of the cells measured stay chosen unless
another candidate's margin is larger by more than 0.1 dB, because the measured figures hold exactly
only for them. The fewest sections that meet both rows are built, and
the report shows the same section cascaded two and three times.

.. include:: model/synthesis.rst

.. figure:: model/synthesis_response.png

   Gain from the input to out at the three capacitor corners and the ends of the tolerance. Made by
   ``badger-sizer synthesize``.

.. figure:: model/synthesis_noise.png

   Input-referred noise at cap_low and 85 C, each source alone and the total. Made by
   ``badger-sizer synthesize``.

Open points
-----------

The figures below are from the run of ``badger-sizer synthesize`` that wrote
``doc/model/synthesis.rst``.

- The fitted zero of the chosen section has a Q of 1803 at tt, where the lead beside gm1 nearly
  cancels the lag of gm3 and the loss of node X. Over the corners the cells' effective Qz is at
  least 117 in magnitude, negative at cap_low and positive at cap_high, and the worst notch depth
  that the synthesis finds over that spread and the tolerance is 30.4 dB, against 31.3 dB on the
  core bench.
- The margin of 1.85 dB is set by the flatness row, and many candidates lie within 0.1 dB of it.
- The notch sits at 62.4 MHz, so the image rejection at 68.2 MHz is only 4.5 dB. It is a stretch row
  of this release, and the synthesis maximises the binding rows only.
- The wiring per unit is scaled from one extraction of 8 and 28 units. It is not linear in the count
  (the ring and the spines do not scale). The measured node capacitances of X and out come from the
  extracted arrays of the chosen counts and take the difference up.
