* Set-reset latch
.subckt sr_latch s_n r_n q qb vdd vss
.ends sr_latch
