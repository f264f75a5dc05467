* Bench pin drivers and output loads

* pin driver, PWL behind 500 ohm and two inverters
.subckt pindrv IN OUT VDRV VSS
rsrc IN in1 500
xp1 mid in1 VDRV VDRV sg13_lv_pmos w=1u l=0.13u
xn1 mid in1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xp2 OUT mid VDRV VDRV sg13_lv_pmos w=2u l=0.13u
xn2 OUT mid VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends pindrv

* output load, one inverter input
.subckt pinload IN VDRV VSS
xp OUT IN VDRV VDRV sg13_lv_pmos w=1u l=0.13u
xn OUT IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends pinload
