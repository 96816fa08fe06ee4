* cfia: current-feedback first stage
* loops: buffers SP->FBP and SN->FBN, main O1P/O1N->FBIP/FBIN, common mode CMO->CMI, and in fb_gm the R2 ends
* OAP->PGP and OAN->PGN and the tail boosters PCP->CGP and PCN->CGN

* every loop brought out as a port pair, for the chain's loop benches
.subckt cfia_loops VDD VSS INP INN O1P O1N FBIP FBIN SP SN FBP FBN CMO CMI P1 P1B P2 P2B BST VCM IB1 IB2 IB3
+ OAP PGP OAN PGN PCP CGP PCN CGN

* input choppers, buffers, followers, r1 and boost capacitors
xfe VDD VSS INP INN P1 P1B P2 P2B FBP FBN SP SN DSP DSN TP TN TC BST IB1 fe_core

* estimated loads of the wires from fe_core to the blocks around it, which are not drawn
cwsp SP VSS 20f
cwsn SN VSS 20f
cwdp DSP VSS 50f
cwdn DSN VSS 50f

* output chopper x4 ahead of the feedback pair
xx4 VDD VSS FBIP FBIN GP GN P1 P1B P2 P2B chop

* feedback pair across r2, drains crossed into the summing nodes for negative feedback
xfb VDD VSS GP GN DSN DSP TP TN TC IB2 OAP PGP OAN PGN PCP CGP PCN CGN fb_gm

* folded cascode, x2, x3, class-a stage and cmfb
xfc VDD VSS DSP DSN O1P O1N CMO CMI VCM P1 P1B P2 P2B IB3 fc_out

.ends cfia_loops

* the loops of fb_gm closed, the others still brought out
.subckt cfia VDD VSS INP INN O1P O1N FBIP FBIN SP SN FBP FBN CMO CMI P1 P1B P2 P2B BST VCM IB1 IB2 IB3
xloops VDD VSS INP INN O1P O1N FBIP FBIN SP SN FBP FBN CMO CMI P1 P1B P2 P2B BST VCM IB1 IB2 IB3
+ PGP PGP PGN PGN CGP CGP CGN CGN cfia_loops
.ends cfia
