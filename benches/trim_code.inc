* the trim register's supply and code pins, at the mid code unless a deck or a search sets the code
* each pin is a register output on VDDD, so it follows VDDD and is driven through 1 kohm
.param slope_code=64 level_code=32
.func code_bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}
vvddd vddd_src 0 dc {vddd}
rvddd vddd_src vddd 10
eslope6 slope6_src 0 vddd 0 {code_bit(slope_code, 6)}
eslope5 slope5_src 0 vddd 0 {code_bit(slope_code, 5)}
eslope4 slope4_src 0 vddd 0 {code_bit(slope_code, 4)}
eslope3 slope3_src 0 vddd 0 {code_bit(slope_code, 3)}
eslope2 slope2_src 0 vddd 0 {code_bit(slope_code, 2)}
eslope1 slope1_src 0 vddd 0 {code_bit(slope_code, 1)}
eslope0 slope0_src 0 vddd 0 {code_bit(slope_code, 0)}
elevel5 level5_src 0 vddd 0 {code_bit(level_code, 5)}
elevel4 level4_src 0 vddd 0 {code_bit(level_code, 4)}
elevel3 level3_src 0 vddd 0 {code_bit(level_code, 3)}
elevel2 level2_src 0 vddd 0 {code_bit(level_code, 2)}
elevel1 level1_src 0 vddd 0 {code_bit(level_code, 1)}
elevel0 level0_src 0 vddd 0 {code_bit(level_code, 0)}
rslope6 slope6_src slope6 1k
rslope5 slope5_src slope5 1k
rslope4 slope4_src slope4 1k
rslope3 slope3_src slope3 1k
rslope2 slope2_src slope2 1k
rslope1 slope1_src slope1 1k
rslope0 slope0_src slope0 1k
rlevel5 level5_src level5 1k
rlevel4 level4_src level4 1k
rlevel3 level3_src level3 1k
rlevel2 level2_src level2 1k
rlevel1 level1_src level1 1k
rlevel0 level0_src level0 1k
