.subckt lane_load vdd vss i ib q qb
xbuffer_i vss vdd i out_i BUFx4f_ASAP7_75t_L
xbuffer_ib vss vdd ib out_ib BUFx4f_ASAP7_75t_L
xbuffer_q vss vdd q out_q BUFx4f_ASAP7_75t_L
xbuffer_qb vss vdd qb out_qb BUFx4f_ASAP7_75t_L
cload_i out_i vss {20f*cscale}
cload_ib out_ib vss {20f*cscale}
cload_q out_q vss {20f*cscale}
cload_qb out_qb vss {20f*cscale}
cwire_i out_i vss {cwire}
cwire_ib out_ib vss {cwire}
cwire_q out_q vss {cwire}
cwire_qb out_qb vss {cwire}
.ends lane_load
