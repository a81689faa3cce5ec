saturation margin of two kit nmos at one gate voltage, one in triode and one saturated
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
vg g 0 1.2
vtriode dt 0 0.05
vsat ds 0 1.0
xmn_triode dt g 0 0 sg13_hv_nmos w=10u l=1u
xmn_saturated ds g 0 0 sg13_hv_nmos w=10u l=1u
.control
op
print @n.xmn_triode.nsg13_hv_nmos[vds] @n.xmn_triode.nsg13_hv_nmos[vdss] >> margin_op.txt
print @n.xmn_saturated.nsg13_hv_nmos[vds] @n.xmn_saturated.nsg13_hv_nmos[vdss] >> margin_op.txt
.endc
.end
