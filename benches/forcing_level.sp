* forcing code and cal_force, shared by the forcing and forced decks: the including deck's setup sets
* level (0 to 63)

vforce cal_force 0 {vdd}
vtie_low tie_low 0 0
vlevel5 level5 0 {vdd*(floor(level/32)-2*floor(level/64))}
vlevel4 level4 0 {vdd*(floor(level/16)-2*floor(level/32))}
vlevel3 level3 0 {vdd*(floor(level/8)-2*floor(level/16))}
vlevel2 level2 0 {vdd*(floor(level/4)-2*floor(level/8))}
vlevel1 level1 0 {vdd*(floor(level/2)-2*floor(level/4))}
vlevel0 level0 0 {vdd*(level-2*floor(level/2))}
