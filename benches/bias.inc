* supply, PTAT reference and trim code, filled in by badger-sizer bench
vdd vdd 0 {{vdd}}
vss vss 0 0
* the receiver's bias block: a PTAT current drawn out of the bias cell's iref
iref iref 0 {{iref_a}}
* the trim code of the corner, static levels
.param level0={{level0}} level1={{level1}} level2={{level2}} level3={{level3}} level4={{level4}} level5={{level5}}
vtrim0 trim0 0 {level0}
vtrim1 trim1 0 {level1}
vtrim2 trim2 0 {level2}
vtrim3 trim3 0 {level3}
vtrim4 trim4 0 {level4}
vtrim5 trim5 0 {level5}
