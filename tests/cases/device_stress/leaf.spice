* a nested leaf: its nmos has the gate on the supply, vgs 3.3 V, vds 2.5 V
.subckt leaf TOP MID
xmn_c MID TOP gnd gnd sg13_hv_nmos w=1u l=1u
.ends leaf
