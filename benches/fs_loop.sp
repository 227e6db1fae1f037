* selkie-probe channel: phase margin of the loop with the reset closed
* ----------------------------------------------------------------------------
* fs_loop.sp       reset loop margin, from the electrode or a 0 Ohm source
* ----------------------------------------------------------------------------
.param vdd=1.8 vref=0.6 vtune_set=0.8
.param fs_level=0 electrode=1
.csparam vdd_v={vdd}

* With electrode = 0 the input is driven from 1 mOhm, the hardest case for
* the reset loop, which then carries all of Cin at OUT.
Vsrc    src     0      dc 0 ac 1
Vfs     fs      0      {fs_level}
Rel     src     el     {electrode ? 10k : 1m}
Cel     el      in     2n
Rell    el      in     100meg
.include benches/channel_alone_fixture.spice
.include benches/nearest_10hz_voltage.spice

.control
set num_threads=1
if best_vtune lt 0
  echo "no tune voltage gives an output DC within 0.45 to 0.85 V"
  quit 1
end

* The reset closes SUM onto OUT, so the loop is driven from VREF with the
* electrode at AC ground and read as v(sum) / (v(vref) - v(sum)), as in the
* normal loop's bench. The switch's p-well also sits on VREF.
alterparam fs_level = $&vdd_v
reset
set op_check_nodes = ( out xch.xota.second )
.endc

* operating point check with the reset closed
.include benches/op_check.spice

.control
echo "vtune_v = $&best_vtune"
op
echo "out_reset_v = $&v(out)"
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
