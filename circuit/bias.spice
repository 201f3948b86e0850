.subckt bias vbp pd vcp vbc vdd vss

* power-down complement
xpdinvp pdn pd vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xpdinvn pdn pd vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u

* nmos bias line, 5 nA
xsource vbn vbp vdd vdd sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=50 ; 50 ramp-mirror units
xdiode vbn vbn vss vss sg13_lv_nmos w=0.15u l=10u as=0.05p ad=0.05p ps=0.98u pd=0.98u ; weak w/l keeps vds above 3 ut at ff_hot
xvbnpark vbn pd vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u

* comparator gate line, 45 nA
xbcsw vbc pdn bcs vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u ; keeps vdd off the long sinks
xbcsinkpark bcs pd vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xbcsink bcs vbn vss vss sg13_lv_nmos w=0.15u l=10u as=0.05p ad=0.05p ps=0.98u pd=0.98u m=9
xbcdiode vbc vbc vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; the comparator's unit device
xbcpark vbc pdn vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.05p ad=0.05p ps=0.98u pd=0.98u

* cascode gate line
* a follower from vbp sets vcp, so the mirror drains keep their level when vbp swings at wake
* and the line has a low impedance. a diode replica fed from vbn pulled vcp to 0.24 V in the
* wake surge, and every drain then recharged from its own units alone.
xcpsw cptop pd vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xcptoppark cptop pd vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xcpfollow cptop vbp vcp vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; thick oxide: its vgs tracks the cascodes' vsg
xcpsink vcp vbn cpsource vss sg13_lv_nmos w=1.2u l=10u as=0.41p ad=0.41p ps=3.08u pd=3.08u ; 9 to 16 nA over the corners with its degeneration
xcpdegen cpsource pdn vss vss sg13_hv_nmos w=0.15u l=20u as=0.05p ad=0.05p ps=0.98u pd=0.98u ; megohms, bounds the sink when vbn overshoots at wake
xcppark vcp pd vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u ; cascodes rest on, mirrors off

.ends bias
