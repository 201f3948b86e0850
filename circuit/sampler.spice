.subckt sampler tap hold sample clear vdd vss

* sampling switch and hold capacitor
* half a micron of width halves the charge released at opening, which keeps its drift
* over supply and temperature near 0.1 LSB. the on-resistance stays under 3% of the tap's.
xswitch tap gate hold vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhold hold vss cap_cmim w=25.8u l=25.8u
xhold_wire hold vss cparasitic c=10f

* clear switch
* long l keeps its leakage near 0.1 pA at ff and 70 C
xclear hold clear vss vss sg13_hv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* delayed copy of sample
xdelay1_n delay1 sample vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xdelay1_p delay1 sample vdd vdd sg13_hv_pmos w=0.6u l=0.4u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xdelay2_n delay2 delay1 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xdelay2_p delay2 delay1 vdd vdd sg13_hv_pmos w=0.6u l=0.4u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xdelay3_n delay3 delay2 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xdelay3_p delay3 delay2 vdd vdd sg13_hv_pmos w=0.6u l=0.4u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xdelay4_n delayed delay3 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xdelay4_p delayed delay3 vdd vdd sg13_hv_pmos w=0.6u l=0.4u as=0.2p ad=0.2p ps=1.88u pd=1.88u

* plate drive, rises late and falls early
xlift_n1 lift_n sample stack vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlift_n2 stack delayed vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlift_p1 lift_n sample vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlift_p2 lift_n delayed vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xplate_n plate lift_n vss vss sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xplate_p plate lift_n vdd vdd sg13_hv_pmos w=6u l=0.4u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* park, falls early and rises late
xpark_n1 park sample vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpark_n2 park delayed vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpark_p1 park sample chain vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpark_p2 chain delayed vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* doubler
* park falls before the plate lifts and rises after it drops, so the boost node never meets
* a conducting xground. xcharge is gated by the switch gate and is off before boost passes vdd.
xboost boost plate cap_cmim w=16u l=16u
xcharge boost gate vdd boost sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpass gate park boost boost sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xground gate park vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* boost wire and the shared n-well under xcharge and xpass
xboost_wire boost vss cparasitic c=15f
xgate_wire gate vss cparasitic c=5f

.ends sampler
