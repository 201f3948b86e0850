.subckt comparator plus minus out vbc pd blank vdd vss

* power-down
xpdbp pdb pd vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xpdbn pdb pd vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u

* tail, one half for each input
* the halves are joined only while blank is low. blanked, each input device carries half the
* tail as at the trip point, so the hold opens with the minus gate charged as it will be at the
* crossing and the floating hold is kicked by the same amount at every level.
xtailp tailp vbc vdd vdd sg13_lv_pmos w=2u l=2u m=10 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 10 bias units, 0.5 uA
xtswp sourcep pd tailp vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; l=0.5u for low leakage when off
xtupp tailp pdb vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xcdnp sourcep pd vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xtailm tailm vbc vdd vdd sg13_lv_pmos w=2u l=2u m=10 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtswm sourcem pd tailm vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtupm tailm pdb vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xcdnm sourcem pd vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xjoin sourcep blank sourcem vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; wide, because its gate drive is only the source level at ss, 0 C

* input pair
xinp mirror plus sourcep vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; short l keeps the channel charge kicked into ramp and hold small
xinm stage1 minus sourcem vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* mirror load
xld mirror mirror vss vss sg13_lv_nmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 20 um2 for offset, long l against dibl
xlo stage1 mirror vss vss sg13_lv_nmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmdn mirror pd vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xsdn stage1 pd vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u

* blanking
* stage1 is held low while blank is high, so out stays low with the preamp balanced and
* starts from the low side when the ramp is released.
xs1blank stage1 blank vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u

* second stage
xcs drain2 stage1 vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; carries the load current at the mirror level, so no systematic offset
xcsw stage2 pdb drain2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u ; stops the leakage of xcs in power-down
xload stage2 vbc vdd vdd sg13_lv_pmos w=2u l=2u m=5 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 5 bias units, 0.25 uA
xs2up stage2 pdb vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* output
xop out stage2 vdd vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; l=0.3u for low leakage when off
xon out stage2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
.ends
