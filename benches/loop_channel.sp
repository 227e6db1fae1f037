* selkie-probe channel: phase margin of the feedback loop
* ----------------------------------------------------------------------------
* loop_channel.sp  phase margin of the channel loop
* ----------------------------------------------------------------------------

.param vdd=1.8 vref=0.6
.param code=0

Vsrc src 0 dc 0 ac 1
.include benches/channel_fixture.spice
.include benches/nearest_10hz.spice
.include benches/op_check.spice

.control
set num_threads=1

* The loop closes inside the channel cell, so it is driven from VREF with
* the electrode at AC ground. The summing node then carries only the fed-back
* signal, and the return ratio is v(sum) / (v(vref) - v(sum)). Coupling
* from VREF through the input pair's gate capacitance into the summing
* node is below 2% of the loop gain at crossover.
if best_code lt 0
  echo "no tune code gives an output DC within 0.45 to 0.85 V"
  quit 1
end
op
let vout_dc = v(out)
echo "code = $&best_code"
echo "vout_v = $&vout_dc"

alter @vsrc[acmag] = 0
alter @vvref[acmag] = 1
ac dec 40 10 100meg
let loop = v(xch.sum) / (v(vref) - v(xch.sum))
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata loop.data loop
.endc
.end
