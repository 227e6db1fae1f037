* selkie-probe channel: untrimmed output offset at the code nearest 10 Hz
* ----------------------------------------------------------------------------
* offset.sp        untrimmed output offset of one channel
* ----------------------------------------------------------------------------

.param vdd=1.8 vref=0.6
.param code=0

Vsrc src 0 dc 0 ac 1
.include benches/channel_fixture.spice
.include benches/nearest_10hz.spice
.include benches/op_check.spice

.control
set num_threads=1
if best_code lt 0
  echo "no tune code gives an output DC within 0.45 to 0.85 V"
  quit 1
end
op
let offset_mv = (v(out) - v(vref)) * 1e3
echo "code = $&best_code"
echo "out_offset_mv = $&offset_mv"
.endc
.end
