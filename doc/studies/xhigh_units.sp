* res_xhigh_po units at tt and 27 C: 0.1 V across one unit of each width at l = 1, 11 and 50 um
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

V1 a 0 dc 0.1
Vw0p35_1 a n1 dc 0
X1 n1 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=1
Vw0p35_11 a n2 dc 0
X2 n2 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=11
Vw0p35_50 a n3 dc 0
X3 n3 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=50
Vw0p69_1 a n4 dc 0
X4 n4 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=1
Vw0p69_11 a n5 dc 0
X5 n5 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=11
Vw0p69_50 a n6 dc 0
X6 n6 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=50
Vw1p41_1 a n7 dc 0
X7 n7 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=1
Vw1p41_11 a n8 dc 0
X8 n8 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=11
Vw1p41_50 a n9 dc 0
X9 n9 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=50
Vw2p85_1 a n10 dc 0
X10 n10 0 0 sky130_fd_pr__res_xhigh_po_2p85 l=1
Vw2p85_11 a n11 dc 0
X11 n11 0 0 sky130_fd_pr__res_xhigh_po_2p85 l=11
Vw2p85_50 a n12 dc 0
X12 n12 0 0 sky130_fd_pr__res_xhigh_po_2p85 l=50
Vw5p73_1 a n13 dc 0
X13 n13 0 0 sky130_fd_pr__res_xhigh_po_5p73 l=1
Vw5p73_11 a n14 dc 0
X14 n14 0 0 sky130_fd_pr__res_xhigh_po_5p73 l=11
Vw5p73_50 a n15 dc 0
X15 n15 0 0 sky130_fd_pr__res_xhigh_po_5p73 l=50

.control
set num_threads=1
op
let r = 0.1 / i(vw0p35_1)
echo "xhigh 0p35 1 $&r"
let r = 0.1 / i(vw0p35_11)
echo "xhigh 0p35 11 $&r"
let r = 0.1 / i(vw0p35_50)
echo "xhigh 0p35 50 $&r"
let r = 0.1 / i(vw0p69_1)
echo "xhigh 0p69 1 $&r"
let r = 0.1 / i(vw0p69_11)
echo "xhigh 0p69 11 $&r"
let r = 0.1 / i(vw0p69_50)
echo "xhigh 0p69 50 $&r"
let r = 0.1 / i(vw1p41_1)
echo "xhigh 1p41 1 $&r"
let r = 0.1 / i(vw1p41_11)
echo "xhigh 1p41 11 $&r"
let r = 0.1 / i(vw1p41_50)
echo "xhigh 1p41 50 $&r"
let r = 0.1 / i(vw2p85_1)
echo "xhigh 2p85 1 $&r"
let r = 0.1 / i(vw2p85_11)
echo "xhigh 2p85 11 $&r"
let r = 0.1 / i(vw2p85_50)
echo "xhigh 2p85 50 $&r"
let r = 0.1 / i(vw5p73_1)
echo "xhigh 5p73 1 $&r"
let r = 0.1 / i(vw5p73_11)
echo "xhigh 5p73 11 $&r"
let r = 0.1 / i(vw5p73_50)
echo "xhigh 5p73 50 $&r"
.endc
.end
