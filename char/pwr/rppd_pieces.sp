* rppd_pieces: the filters' resistors as single devices and as the drawn pieces
*------------------------------------------------------------------------------
* rppd_pieces.sp   Resistance of the split gate feed and tail filter
*------------------------------------------------------------------------------
* 1 V across each chain, body on ground. Prints the gate feed as one 38.2u device and as the two
* 18.96u pieces of ilorcn_pwr, and the tail filter as one 95.9u device and as the four 23.77u
* pieces, in kohm.

* gate feed
Vg1  g1  0    1
XG   g1  0    0    rppd  w=0.5u  l=38.2u
Vg2  g2  0    1
XG1  g2  gm   0    rppd  w=0.5u  l=18.96u
XG2  gm  0    0    rppd  w=0.5u  l=18.96u

* tail filter
Vp1  p1  0    1
XP   p1  0    0    rppd  w=0.5u  l=95.9u
Vp2  p2  0    1
XP1  p2  t1   0    rppd  w=0.5u  l=23.77u
XP2  t1  t2   0    rppd  w=0.5u  l=23.77u
XP3  t2  t3   0    rppd  w=0.5u  l=23.77u
XP4  t3  0    0    rppd  w=0.5u  l=23.77u

.control
op
let rg_single_kohm = -1e-3/i(vg1)
let rg_pieces_kohm = -1e-3/i(vg2)
let rp_single_kohm = -1e-3/i(vp1)
let rp_pieces_kohm = -1e-3/i(vp2)
echo "rg_single_kohm = $&rg_single_kohm"
echo "rg_pieces_kohm = $&rg_pieces_kohm"
echo "rp_single_kohm = $&rp_single_kohm"
echo "rp_pieces_kohm = $&rp_pieces_kohm"
.endc
.end
