* input clamp study: the chosen clamp and the clamps it is compared with

* chosen clamp, sizes
.param sense_fingers = 10
.param shunt_fingers = 25
.param negative_fingers = 50
.param trigger_length = 25
.param well_length = 3
.param tap_length = 10
.param replica_length = 50
.param refn_top_length = 60
.param refn_bottom_length = 120
.param decoupling_side = 50

* Triggered shunt. The sense pfet reaches the replica's current per finger
* when in equals the tap, and refp is the tap less the replica's gate voltage,
* so the trip point follows the tap and not the pfet threshold. The sense
* current in the trigger resistor turns on the shunt. Every fet is thick
* oxide, in fingers of 20 um.
.subckt input_clamp in vdd vss

* sense reference
xtap vdd tap vss sky130_fd_pr__res_high_po_0p35 l={tap_length}
xreplica refp refp tap vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xreplica_load refp vss vss sky130_fd_pr__res_high_po_0p35 l={replica_length}
xrefp_decoupling refp vss sky130_fd_pr__cap_mim_m3_1 w={decoupling_side} l={decoupling_side}

* positive clamp
* The sense pfet's well returns to vdd through a resistor. With vdd off, its
* source junction would otherwise carry nearly the whole input current into
* the vdd rail.
xwell vdd well vss sky130_fd_pr__res_high_po_0p35 l={well_length}
xsense trig refp in well sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m={sense_fingers}
xtrigger trig vss vss sky130_fd_pr__res_high_po_0p35 l={trigger_length}
xshunt in trig vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m={shunt_fingers}

* negative clamp, a source follower from vdd
xrefn_top vdd refn vss sky130_fd_pr__res_high_po_0p35 l={refn_top_length}
xrefn_bottom refn vss vss sky130_fd_pr__res_high_po_0p35 l={refn_bottom_length}
xrefn_decoupling refn vss sky130_fd_pr__cap_mim_m3_1 w={decoupling_side} l={decoupling_side}
xnegative vdd refn in vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m={negative_fingers}
.ends input_clamp

* two-diode strings of the plan, 1000 um2 square diodes
* rs_int is 0 and the series resistance is a resistor of its own, as in the
* kit's ESD wrapper. With the kit's default the node between two diodes is
* nearly singular in ngspice. The well junctions are left out because the
* kit's well diode has the same tiny series resistance and no way to set it.
.param diode_area = 1000
.param diode_resistance = 1.11
.subckt input_clamp_strings in vdd vss
xlow1 in low1 sky130_fd_pr__diode_pd2nw_05v5 area={diode_area} perim={4*sqrt(diode_area)} rs_int=0
rlow1 low1 low {diode_resistance}
xlow2 low low2 sky130_fd_pr__diode_pd2nw_05v5 area={diode_area} perim={4*sqrt(diode_area)} rs_int=0
rlow2 low2 vss {diode_resistance}
xhigh1 vdd high1 sky130_fd_pr__diode_pd2nw_05v5 area={diode_area} perim={4*sqrt(diode_area)} rs_int=0
rhigh1 high1 high {diode_resistance}
xhigh2 high high2 sky130_fd_pr__diode_pd2nw_05v5 area={diode_area} perim={4*sqrt(diode_area)} rs_int=0
rhigh2 high2 in {diode_resistance}
.ends input_clamp_strings

* thick-oxide pfet from in to vss, gate at 0.444 vdd (0.8 V at 1.8 V)
.param pfet_fingers = 1500
.subckt input_clamp_pfet in vdd vss
xref_top vdd refp vss sky130_fd_pr__res_high_po_0p35 l=200
xref_bottom refp vss vss sky130_fd_pr__res_high_po_0p35 l=160
xrefp_decoupling refp vss sky130_fd_pr__cap_mim_m3_1 w={decoupling_side} l={decoupling_side}
xclamp vss refp in in sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m={pfet_fingers}
xrefn_top vdd refn vss sky130_fd_pr__res_high_po_0p35 l={refn_top_length}
xrefn_bottom refn vss vss sky130_fd_pr__res_high_po_0p35 l={refn_bottom_length}
xrefn_decoupling refn vss sky130_fd_pr__cap_mim_m3_1 w={decoupling_side} l={decoupling_side}
xnegative vdd refn in vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m={negative_fingers}
.ends input_clamp_pfet

* the same pfet with its n well on vdd
.subckt input_clamp_pfet_well_vdd in vdd vss
xref_top vdd refp vss sky130_fd_pr__res_high_po_0p35 l=200
xref_bottom refp vss vss sky130_fd_pr__res_high_po_0p35 l=160
xrefp_decoupling refp vss sky130_fd_pr__cap_mim_m3_1 w={decoupling_side} l={decoupling_side}
xclamp vss refp in vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m={pfet_fingers}
xrefn_top vdd refn vss sky130_fd_pr__res_high_po_0p35 l={refn_top_length}
xrefn_bottom refn vss vss sky130_fd_pr__res_high_po_0p35 l={refn_bottom_length}
xrefn_decoupling refn vss sky130_fd_pr__cap_mim_m3_1 w={decoupling_side} l={decoupling_side}
xnegative vdd refn in vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m={negative_fingers}
.ends input_clamp_pfet_well_vdd
