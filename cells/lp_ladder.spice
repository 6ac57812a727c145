* lp_ladder
* Sixteen equal 50 kOhm units in one string from lb. Current enters at the
* selected tap from its tap switch and leaves at lb, so the taps after 2, 4,
* 8 and 16 units give 100, 200, 400 and 800 kOhm, and the units above the
* selected tap hang idle. l = 215.9 um gives 50.0 kOhm at typical, heads
* included (230.3 ohm/um plus 279 ohm of heads, from the kit model).

.subckt lp_ladder vss lb t1 t2 t3 t4

* 100 kOhm tap
xr1  lb   n1   vss sky130_fd_pr__res_high_po w=1.41 l=215.9
xr2  n1   t1   vss sky130_fd_pr__res_high_po w=1.41 l=215.9

* 200 kOhm tap
xr3  t1   n3   vss sky130_fd_pr__res_high_po w=1.41 l=215.9
xr4  n3   t2   vss sky130_fd_pr__res_high_po w=1.41 l=215.9

* 400 kOhm tap
xr5  t2   n5   vss sky130_fd_pr__res_high_po w=1.41 l=215.9
xr6  n5   n6   vss sky130_fd_pr__res_high_po w=1.41 l=215.9
xr7  n6   n7   vss sky130_fd_pr__res_high_po w=1.41 l=215.9
xr8  n7   t3   vss sky130_fd_pr__res_high_po w=1.41 l=215.9

* 800 kOhm tap
xr9  t3   n9   vss sky130_fd_pr__res_high_po w=1.41 l=215.9
xr10 n9   n10  vss sky130_fd_pr__res_high_po w=1.41 l=215.9
xr11 n10  n11  vss sky130_fd_pr__res_high_po w=1.41 l=215.9
xr12 n11  n12  vss sky130_fd_pr__res_high_po w=1.41 l=215.9
xr13 n12  n13  vss sky130_fd_pr__res_high_po w=1.41 l=215.9
xr14 n13  n14  vss sky130_fd_pr__res_high_po w=1.41 l=215.9
xr15 n14  n15  vss sky130_fd_pr__res_high_po w=1.41 l=215.9
xr16 n15  t4   vss sky130_fd_pr__res_high_po w=1.41 l=215.9

.ends lp_ladder
