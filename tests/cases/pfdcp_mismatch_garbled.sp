.subckt small_buf vdd vss a y
x1 vdd vss a m missing_inv
.ends small_buf
