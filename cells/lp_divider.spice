* lp_divider
* Each leg is six 50 kOhm units in series, the same unit as lp_ladder, so
* divider and ladder share one interleaved array. Bodies tie to vss.

.subckt lp_divider vdd vss vcm

* top leg, vdd to vcm
xr1  vdd  n1   vss sky130_fd_pr__res_high_po w=1.41 l=215.9
xr2  n1   n2   vss sky130_fd_pr__res_high_po w=1.41 l=215.9
xr3  n2   n3   vss sky130_fd_pr__res_high_po w=1.41 l=215.9
xr4  n3   n4   vss sky130_fd_pr__res_high_po w=1.41 l=215.9
xr5  n4   n5   vss sky130_fd_pr__res_high_po w=1.41 l=215.9
xr6  n5   vcm  vss sky130_fd_pr__res_high_po w=1.41 l=215.9

* middle leg, vcm to mid
xr7  vcm  n7   vss sky130_fd_pr__res_high_po w=1.41 l=215.9
xr8  n7   n8   vss sky130_fd_pr__res_high_po w=1.41 l=215.9
xr9  n8   n9   vss sky130_fd_pr__res_high_po w=1.41 l=215.9
xr10 n9   n10  vss sky130_fd_pr__res_high_po w=1.41 l=215.9
xr11 n10  n11  vss sky130_fd_pr__res_high_po w=1.41 l=215.9
xr12 n11  mid  vss sky130_fd_pr__res_high_po w=1.41 l=215.9

* bottom leg, mid to vss
xr13 mid  n13  vss sky130_fd_pr__res_high_po w=1.41 l=215.9
xr14 n13  n14  vss sky130_fd_pr__res_high_po w=1.41 l=215.9
xr15 n14  n15  vss sky130_fd_pr__res_high_po w=1.41 l=215.9
xr16 n15  n16  vss sky130_fd_pr__res_high_po w=1.41 l=215.9
xr17 n16  n17  vss sky130_fd_pr__res_high_po w=1.41 l=215.9
xr18 n17  vss  vss sky130_fd_pr__res_high_po w=1.41 l=215.9

.ends lp_divider
