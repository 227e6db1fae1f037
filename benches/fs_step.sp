* selkie-probe channel: fast settle after a falling electrode step
* ----------------------------------------------------------------------------
* fs_step.sp       recovery through the reset, at the voltage nearest 10 Hz
* ----------------------------------------------------------------------------
.param vdd=1.8 vref=0.6 vtune_set=0.8
.param vin_dc=0.3 vstep=0.3 tedge=10u
.param tstep=100u tfs=100u tstop=2.2m tmax=50n
.param fs_on=1 powerup=0

* FS rises 1 us after the edge ends and stays high for tfs. With vstep = 0
* the same run judges the release alone, and with fs_on = 0 the step alone.
* With powerup = 1 the supplies rise from zero with FS already high, and FS
* falls at the same time.
.param t_on={tstep+tedge+1u}
Vsrc    src     0      dc {vin_dc} ac 1
+ pwl(0 {vin_dc} {tstep} {vin_dc} {tstep+tedge} {vin_dc-vstep})
Vfs     fs      0      pwl(0 0 {powerup ? tramp : t_on} {powerup*vdd} {t_on+5n} {fs_on*vdd}
+ {t_on+tfs-5n} {fs_on*vdd} {t_on+tfs} 0)
.include benches/electrode_fixture.spice
.include benches/channel_alone_fixture.spice

.csparam tstep_v={tstep} tedge_v={tedge} tfs_v={tfs} tstop_v={tstop} tmax_v={tmax} vstep_v={vstep}
.csparam powerup_v={powerup}

* The search and the level before the step need the supplies up. A reset
* evaluates powerup_v again, so its value is kept first.
.control
set powerup_run = "$&powerup_v"
alterparam powerup = 0
reset
.endc
.include benches/nearest_10hz_voltage.spice

.control
set num_threads=1
if best_vtune lt 0
  echo "no tune voltage gives an output DC within 0.45 to 0.85 V"
  quit 1
end
set op_check_nodes = ( out xch.xota.second )
.endc

.include benches/op_check.spice

.control
echo "vtune_v = $&best_vtune"

* level before the step, from the operating point
op
let out_before_v = v(out)
let vtune_before = v(vtune)
let vbn_before = v(vbn)
echo "out_before_v = $&out_before_v"
set out_before = "$&out_before_v"
set vtune_before = "$&vtune_before"
set vbn_before = "$&vbn_before"
destroy

* step, reset and release
alterparam powerup = $powerup_run
reset
save v(out) v(fs) v(vtune) v(vbn)
tran $&tmax_v $&tstop_v 0 $&tmax_v
let t_on = tstep_v + tedge_v + 1u
let t_off = t_on + tfs_v
let t_1ms = tstep_v + 1m
let out_before_v = $out_before
meas tran out_1ms find v(out) at=$&t_1ms
meas tran low_v min v(out) from=$&t_off to=$&tstop_v
meas tran high_v max v(out) from=$&t_off to=$&tstop_v
let t_last = t_off - 21u
let t_held = t_off - 1u
meas tran reset_low min v(out) from=$&t_last to=$&t_held
meas tran reset_high max v(out) from=$&t_last to=$&t_held
let error_mv = 1000 * (out_1ms - out_before_v)
let ripple_mv = 1000 * (reset_high - reset_low)
echo "error_mv = $&error_mv"
echo "ripple_mv = $&ripple_mv"

* VTUNE and VBN, shared by every channel and the blocks around them, from
* 10 us after FS falls
let t_after = t_off + 10u
let vtune_move = abs(v(vtune) - $vtune_before)
let vbn_move = abs(v(vbn) - $vbn_before)
meas tran vtune_peak max vtune_move from=$&t_after to=$&tstop_v
meas tran vbn_peak max vbn_move from=$&t_after to=$&tstop_v
let vtune_move_mv = 1000 * vtune_peak
let vbn_move_mv = 1000 * vbn_peak
echo "vtune_move_mv = $&vtune_move_mv"
echo "vbn_move_mv = $&vbn_move_mv"

set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata fs_step.data v(out) v(fs)
echo "vtune tstep tedge tfs vstep out_before" > fs_step.meta
echo "$&best_vtune $&tstep_v $&tedge_v $&tfs_v $&vstep_v $out_before" >> fs_step.meta
.endc
.end
