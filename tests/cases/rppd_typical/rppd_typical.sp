core rppd units at the typical corner, 1 mA through each
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
imatched 0 matched dc 1m
xr_matched matched 0 0 rppd w=2u l=2.14u
idivider 0 divider dc 1m
xr_divider divider 0 0 rppd w=2u l=193.2u
.control
op
print v(matched) v(divider) > rppd_kohm.txt
.endc
.end
