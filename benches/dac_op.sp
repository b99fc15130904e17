elevatedswing-pll vc_dac and bandgap operating point at one code
* The network with its bandgap at the code lines of dac_codes.inc; the log prints every node as point 0.
* pll/transistor.py writes the includes for each run, and make bench-files writes them for band 31, fine 15 in
* build/bench/dac_op, where the deck runs (cd build/bench/dac_op && ngspice -b ../../../benches/dac_op.sp):
*   dac_corner.inc  corner header, cell netlists and the kit cells they lack
*   dac_codes.inc   supply and code lines
.include dac_corner.inc
.include dac_codes.inc

* without a hint near its output the bandgap's op can settle in a false state (vi 0.63 V at band 0 at the
* typical corner)
.nodeset v(vref)=1.22
* gmin stepping runs ahead of source stepping: source stepping alone drove the clamp divider's kit resistor
* to about 1e160 V at some codes and corners, where the kit's expression prints a range error (design notes,
* top code's vc and the clamp divider)
.option noopiter

xbandgap vdd 0 vref bandgap
xdac vdd 0 vref vi coarse_hi_b0 coarse_hi_b1 coarse_hi_b2 coarse_lo_b0 coarse_lo_b1 coarse_lo_b2 coarse_lo_b3
+ coarse_lo_b4 coarse_lo_b5 coarse_lo_b6 fine_b0 fine_b1 fine_b2 fine_b3 fine_b4 fine_b5 fine_b6 fine_b7 fine_b8
+ fine_b9 fine_b10 fine_b11 fine_b12 fine_b13 fine_b14 dither_b bypass vc_dac

.control
set num_threads=1
op
echo point 0
print all
.endc
.end
