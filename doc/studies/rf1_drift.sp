* Rf1 drift study: the res_high_po Rf1 and the res_high_po plus res_xhigh_po Rf1 at 0, 27 and 85 C
* rf1_drift.py puts the corner's model lines first, as signoff writes them.

.param high_old=16.3 high_new=12.925 xhigh=1.0

* both ends at 1.1 V and the substrate at 0 V, as in the feedback bench
Vold old_a 0 dc 1.1 ac 1
Vold_end old_b 0 dc 1.1
Vnew new_a 0 dc 1.1 ac 1
Vnew_end new_b 0 dc 1.1

* the res_high_po Rf1: four units in parallel
Xold0 old_b old_a 0 sky130_fd_pr__res_high_po_2p85 l={high_old}
Xold1 old_b old_a 0 sky130_fd_pr__res_high_po_2p85 l={high_old}
Xold2 old_b old_a 0 sky130_fd_pr__res_high_po_2p85 l={high_old}
Xold3 old_b old_a 0 sky130_fd_pr__res_high_po_2p85 l={high_old}

* the new Rf1: eight res_xhigh_po units in parallel, four res_high_po units in parallel, eight again
Xa0 new_x0 new_a 0 sky130_fd_pr__res_xhigh_po_5p73 l={xhigh}
Xa1 new_x0 new_a 0 sky130_fd_pr__res_xhigh_po_5p73 l={xhigh}
Xa2 new_x0 new_a 0 sky130_fd_pr__res_xhigh_po_5p73 l={xhigh}
Xa3 new_x0 new_a 0 sky130_fd_pr__res_xhigh_po_5p73 l={xhigh}
Xa4 new_x0 new_a 0 sky130_fd_pr__res_xhigh_po_5p73 l={xhigh}
Xa5 new_x0 new_a 0 sky130_fd_pr__res_xhigh_po_5p73 l={xhigh}
Xa6 new_x0 new_a 0 sky130_fd_pr__res_xhigh_po_5p73 l={xhigh}
Xa7 new_x0 new_a 0 sky130_fd_pr__res_xhigh_po_5p73 l={xhigh}
Xh0 new_x1 new_x0 0 sky130_fd_pr__res_high_po_2p85 l={high_new}
Xh1 new_x1 new_x0 0 sky130_fd_pr__res_high_po_2p85 l={high_new}
Xh2 new_x1 new_x0 0 sky130_fd_pr__res_high_po_2p85 l={high_new}
Xh3 new_x1 new_x0 0 sky130_fd_pr__res_high_po_2p85 l={high_new}
Xb0 new_b new_x1 0 sky130_fd_pr__res_xhigh_po_5p73 l={xhigh}
Xb1 new_b new_x1 0 sky130_fd_pr__res_xhigh_po_5p73 l={xhigh}
Xb2 new_b new_x1 0 sky130_fd_pr__res_xhigh_po_5p73 l={xhigh}
Xb3 new_b new_x1 0 sky130_fd_pr__res_xhigh_po_5p73 l={xhigh}
Xb4 new_b new_x1 0 sky130_fd_pr__res_xhigh_po_5p73 l={xhigh}
Xb5 new_b new_x1 0 sky130_fd_pr__res_xhigh_po_5p73 l={xhigh}
Xb6 new_b new_x1 0 sky130_fd_pr__res_xhigh_po_5p73 l={xhigh}
Xb7 new_b new_x1 0 sky130_fd_pr__res_xhigh_po_5p73 l={xhigh}

.control
set num_threads=1
foreach celsius 0 27 85
  option temp = $celsius
  ac lin 1 1e6 1e6
  let old = mag(v(old_a) / i(vold_end))
  let new = mag(v(new_a) / i(vnew_end))
  let xhigh = mag((v(new_a) - v(new_x0) + v(new_x1) - v(new_b)) / i(vnew_end))
  echo "rf1 $celsius $&old $&new $&xhigh"
end
.endc
.end
