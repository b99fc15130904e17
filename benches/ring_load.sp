elevatedswing-pll ring current on vc at the fitted follower points
* The follower and the proportional pairs with vi and vc held by sources at each point of the fitted follower
* curve in turn; the current into vvc is what the ring drew there. The pairs sit at the rest gear with bb high,
* as in the ring runs that fitted the curve, so that their one unit each is counted as it was there.
* pll/settling.py writes the includes for each run:
*   ring_load_corner.inc  corner header, cell netlists and the kit cells they lack
*   ring_load_supply.inc  supply, and vi and vc at the first point
*   ring_load_points.inc  an operating point at each follower point, each printed as point N
.include ring_load_corner.inc
.include ring_load_supply.inc

vsupply vdd 0 {supply}
vvi vi 0 {vi_first}
vvc vc 0 {vc_first}
xfollower vdd vi vc 0 follower

* rest gear, bb high
vbb bb 0 {supply}
vbb_b bb_b 0 0
vgear0 gear0 0 {supply}
vgear1 gear1 0 {supply}
xprop vdd vc bb bb_b gear0 gear1 0 prop

.control
set num_threads=1
.endc
.include ring_load_points.inc
.end
