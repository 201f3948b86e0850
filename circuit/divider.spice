.subckt divider vrect tap en vss

* upper leg, 13 units
xr1 vrect upper1 vss rhigh w=1u l=99u b=0
xr2 upper1 upper2 vss rhigh w=1u l=99u b=0
xr3 upper2 upper3 vss rhigh w=1u l=99u b=0
xr4 upper3 upper4 vss rhigh w=1u l=99u b=0
xr5 upper4 upper5 vss rhigh w=1u l=99u b=0
xr6 upper5 upper6 vss rhigh w=1u l=99u b=0
xr7 upper6 upper7 vss rhigh w=1u l=99u b=0
xr8 upper7 upper8 vss rhigh w=1u l=99u b=0
xr9 upper8 upper9 vss rhigh w=1u l=99u b=0
xr10 upper9 upper10 vss rhigh w=1u l=99u b=0
xr11 upper10 upper11 vss rhigh w=1u l=99u b=0
xr12 upper11 upper12 vss rhigh w=1u l=99u b=0
xr13 upper12 tap vss rhigh w=1u l=99u b=0

* lower leg, 2 units
xr14 tap lower vss rhigh w=1u l=99u b=0
xr15 lower foot vss rhigh w=1u l=99u b=0

* bottom switch
* thick oxide because foot and tap follow vrect up to 2.2 V while en is low
xswitch foot en vss vss sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u

* tap line to the sampler
xtap_wire tap vss cparasitic c=20f

.ends divider
