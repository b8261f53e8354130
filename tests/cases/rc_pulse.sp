* ============================================================================
* rc_pulse.sp           wrdata sample for the measurement tests
* ============================================================================

vdd   vdd 0 0.7
vin   in  0 pulse(0 0.7 100p 20p 20p 180p 400p)
rsrc  in  out 100
cout  out 0   0.2p
rload vdd 0   700

.options method=trap
.tran 5p 1.2n 0 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata rc_pulse.txt v(out) i(vdd)
echo bench_done = 1
.endc
.end
