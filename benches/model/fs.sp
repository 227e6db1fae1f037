* selkie-probe channel: fast settle after a falling step, for the model's fit
* ----------------------------------------------------------------------------
* fs.sp            reset and release after a falling electrode step
* ----------------------------------------------------------------------------

.param vdd=1.8 vref=0.6
.param code=0
.param vin_dc=0.3 vstep=0.3 tedge=10u
.param tstep=100u tfs=100u tstop=2.2m tmax=50n

Vsrc src 0 dc {vin_dc} ac 1
+ pwl(0 {vin_dc} {tstep} {vin_dc} {tstep+tedge} {vin_dc-vstep})
.include benches/channel_fixture.spice
.include benches/nearest_10hz.spice
.include benches/op_check.spice

.csparam vdd_v={vdd} tstep_v={tstep} tedge_v={tedge} tfs_v={tfs} tstop_v={tstop} tmax_v={tmax}
.csparam vstep_v={vstep}

.control
set num_threads=1
if best_code lt 0
  echo "no tune code gives an output DC within 0.45 to 0.85 V"
  quit 1
end

* FS pulse
* FS rises 1 us after the edge ends and stays high for tfs, with 5 ns
* edges. The fixture holds FS low with Vfs, so the pulse is set here, after
* the code search, whose resets would undo it.
let t_rise = tstep_v + tedge_v + 1u
let t_high = t_rise + 5n
let t_fall = t_rise + tfs_v - 5n
let t_low  = t_rise + tfs_v
alter @vfs[pwl] = [ 0 0 $&t_rise 0 $&t_high $&vdd_v $&t_fall $&vdd_v $&t_low 0 ]

* step, reset and release
save v(out) v(in) v(fs)
tran $&tmax_v $&tstop_v 0 $&tmax_v
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata fs.data v(out) v(in) v(fs)
echo "code tstep tedge tfs tstop vstep vdd" > fs.meta
echo "$&best_code $&tstep_v $&tedge_v $&tfs_v $&tstop_v $&vstep_v $&vdd_v" >> fs.meta
.endc
.end
