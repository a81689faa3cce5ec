core rppd units on the mismatch models with mm_ok=0, 1 mA through each
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ_mismatch
imatched 0 matched dc 1m
xr_matched matched 0 0 rppd w=2u l=2.14u mm_ok=0
idivider 0 divider dc 1m
xr_divider divider 0 0 rppd w=2u l=193.2u mm_ok=0
.control
op
print v(matched) v(divider) > rppd_kohm.txt
.endc
.end
