.subckt integrator ramp reset vss

* ramp capacitor
* the 25.31 um side makes the ramp node 1.07 pF at tt together with the mirror outputs, the
* reset switch, the comparator input and the extracted wiring of the drawn core. retune it
* here and in layout/ramp_core.tcl together.
xcap ramp vss cap_cmim w=25.31u l=25.31u

* reset switch
* thick oxide, because a thin-oxide switch leaks 70 pA or more at 0.3 V and 70 C.
xreset ramp reset vss vss sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 5 pA at ff_hot, 45 uV under 10 nA

.ends integrator
