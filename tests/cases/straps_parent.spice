.subckt top vdd vss in out
xone vdd vss in mid leaf_one
* the second leaf's instance continues on a second line
xtwo vdd vss mid
+ out leaf_two
.ends top
