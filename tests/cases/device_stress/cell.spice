* devices on the nets of device_stress.sp, for the netlist reader and the stress measurement
.include leaf.spice

.subckt cell VDD VSS
xmn_a d g VSS VSS sg13_hv_nmos w=1u l=1u  $ vgs 2.5 V, vds 3.0 V, vgb 2.5 V
xmp_b d g VDD VDD sg13_hv_pmos w=2u
+ l=1u ng=2  $ vgs 2.3 V, vds 2.8 V, vgb 2.3 V
xq d b e VSS npn13G2 Nx=1  $ vce 2.8 V, vcb 2.55 V
xleaf VDD g leaf
xr d VSS VSS rppd w=1u l=10u
xc d VSS cap_cmim w=10u l=10u
.ends cell
