elevatedswing-pll vc_dac and bandgap over a staircase of codes
* The network with its bandgap, its code lines stepped through a list of codes by an index that holds each
* code in turn (sweep_codes.inc); vi is read at the end of each hold. A staircase in time and not a dc sweep,
* because under the HSPICE compatibility mode every point of a dc sweep starts cold.
* pll/model_params.py writes the includes for each run, and make bench-files writes them for fine 0 and 15 of
* every band in build/bench/dac_sweep, where the deck runs:
*   dac_corner.inc   corner header, cell netlists and the kit cells they lack
*   sweep_codes.inc  supply, the index staircase and the code lines as functions of the index
*   sweep_run.inc    time step and stop time of the transient
.include dac_corner.inc

* without a hint near its output the bandgap's op can settle in a false state
.nodeset v(vref)=1.22
* the first point's op skips the direct trials, which at the slow corner evaluated a kit resistor at 1e171 to
* 1e206 V and printed an error, and runs gmin stepping ahead of source stepping, as benches/dac_op.sp does
.option noopiter
.include sweep_codes.inc

xbandgap vdd 0 vref bandgap
xdac vdd 0 vref vi coarse_hi_b0 coarse_hi_b1 coarse_hi_b2 coarse_lo_b0 coarse_lo_b1 coarse_lo_b2 coarse_lo_b3
+ coarse_lo_b4 coarse_lo_b5 coarse_lo_b6 fine_b0 fine_b1 fine_b2 fine_b3 fine_b4 fine_b5 fine_b6 fine_b7 fine_b8
+ fine_b9 fine_b10 fine_b11 fine_b12 fine_b13 fine_b14 dither_b bypass vc_dac
.include sweep_run.inc

.control
set num_threads=1
save v(index) v(vi)
run
wrdata dac_sweep.txt v(index) v(vi)
.endc
.end
