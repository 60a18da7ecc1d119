* level bits of the trim code through 1 kOhm, and tie levels
vlevel5 level5_source 0 {vdd*(floor(code/32)-2*floor(code/64))}
rlevel5 level5_source level5 1k
vlevel4 level4_source 0 {vdd*(floor(code/16)-2*floor(code/32))}
rlevel4 level4_source level4 1k
vlevel3 level3_source 0 {vdd*(floor(code/8)-2*floor(code/16))}
rlevel3 level3_source level3 1k
vlevel2 level2_source 0 {vdd*(floor(code/4)-2*floor(code/8))}
rlevel2 level2_source level2 1k
vlevel1 level1_source 0 {vdd*(floor(code/2)-2*floor(code/4))}
rlevel1 level1_source level1 1k
vlevel0 level0_source 0 {vdd*(code-2*floor(code/2))}
rlevel0 level0_source level0 1k
vtie_high tie_high_source 0 {vdd}
rtie_high tie_high_source tie_high 1k
vtie_low tie_low_source 0 0
rtie_low tie_low_source tie_low 1k
