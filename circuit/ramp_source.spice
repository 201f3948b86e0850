.subckt ramp_source iref ramp pd trim0 trim1 trim2 trim3 trim4 vbp vcp vdd vss

* power-down complement
xpdinvp pdn pd vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.05p ad=0.05p ps=0.98u pd=0.98u ; long p, short n: least leakage
xpdinvn pdn pd vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u

* reference leg
xref refx vbp vdd vdd sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=100 ; 8 um2 unit sets the trim-step spread
xrefc iref vcp refx vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=100 ; same density as the output cascodes

* gate line driver
* the shunt device holds the follower current at what the load resistor draws, so the line
* follows the pin with unity gain and the 10 nA charges the pin alone.
xfollow fold iref vbp vbp sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; own well, no body effect
xshunt vbp fold vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload fold loadb vss rhigh w=0.5u l=35u b=15 ; 1.7 Mohm, 0.43 uA at tt, so the gate line slews fast enough with its drawn wiring
xloadsw loadb pdn vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xpark vbp pdn vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u

* main leg
* every cascode is thick oxide. thin-oxide gate tunnelling put about 0.4 nA on the ramp at
* ff_hot.
xmain mainx vbp vdd vdd sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=84
xmainc ramp vcp mainx vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=84 ; narrow for little ramp capacitance

* trim legs, steered at the cascodes
xtrim0 x0 vbp vdd vdd sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1
xtrim0r ramp ramp0 x0 vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=1
xtrim0d vss dump0 x0 vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=1
xsteer0 trim0 ramp0 dump0 vcp vdd vss ramp_steer

xtrim1 x1 vbp vdd vdd sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=2
xtrim1r ramp ramp1 x1 vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=2
xtrim1d vss dump1 x1 vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=2
xsteer1 trim1 ramp1 dump1 vcp vdd vss ramp_steer

xtrim2 x2 vbp vdd vdd sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=4
xtrim2r ramp ramp2 x2 vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=4
xtrim2d vss dump2 x2 vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=4
xsteer2 trim2 ramp2 dump2 vcp vdd vss ramp_steer

xtrim3 x3 vbp vdd vdd sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=8
xtrim3r ramp ramp3 x3 vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=8
xtrim3d vss dump3 x3 vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=8
xsteer3 trim3 ramp3 dump3 vcp vdd vss ramp_steer

xtrim4 x4 vbp vdd vdd sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=16
xtrim4r ramp ramp4 x4 vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=16
xtrim4d vss dump4 x4 vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=16
xsteer4 trim4 ramp4 dump4 vcp vdd vss ramp_steer

.ends ramp_source

* the selected cascode's gate sits at vcp and the other's at vdd, a quarter volt above its
* source, so a leg leaks nothing into the side that it does not feed.
.subckt ramp_steer bit ramp_gate dump_gate vcp vdd vss
xinvp bitn bit vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xinvn bitn bit vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xrampoff ramp_gate bit vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xrampon ramp_gate bit vcp vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u ; passes vcp down to 0 V
xdumpoff dump_gate bitn vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xdumpon dump_gate bitn vcp vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
.ends ramp_steer
