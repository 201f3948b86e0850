.include ramp_source.spice
.include bias.spice
.include integrator.spice
.include comparator.spice

.subckt ramp_core iref hold cmp ramp_reset pd trim0 trim1 trim2 trim3 trim4 vdd vss
xsource iref ramp pd trim0 trim1 trim2 trim3 trim4 vbp vcp vdd vss ramp_source
xbias vbp pd vcp vbc vdd vss bias
xintegrator ramp ramp_reset vss integrator
xcomparator ramp hold cmp vbc pd ramp_reset vdd vss comparator
.ends ramp_core
