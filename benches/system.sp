* selkie-probe whole circuit: four channels multiplexed onto the lead
* ----------------------------------------------------------------------------
* system.sp        whole circuit with the sequencer in d_cosim
* ----------------------------------------------------------------------------

.param vdd=1.8 vref=0.6

* Code 8 lies inside the usable range at every corner (0.5 to 6 Hz); the
* gain at 1 kHz hardly depends on it, and searching the code would cost a
* sweep of the whole circuit.
.param code=8
.param amp=1m ramp=0.5m
.param fa=1k fb=1.5k
.param tclk=1.041667u
* Steps are capped at a twentieth of a clock. A 5 ns cap took 3.6 times as
* long, for the same chain gain and a crosstalk figure 0.016 points lower.
.param tmax={tclk/20}
.param tstart=0.5m tstop=2.5m

* While the operating point check runs, quiet is 1: the tones are off and the
* sequencer stays in reset, so that only a false operating point can move the
* channels.
.param quiet=0

.include cells/selkie.spice
.include cells/channel_wells.spice

.include benches/drive_fixture.spice

* tones
* 1 kHz on channels 0 and 2 and 1.5 kHz on 1 and 3, each pair in
* quadrature, ramped in over 0.5 ms so the high-pass start-up stays small.
Bs0 src0 0 v = {amp*(1-quiet)} * min(time/{ramp}, 1) * sin(2*pi*{fa}*time)
Bs1 src1 0 v = {amp*(1-quiet)} * min(time/{ramp}, 1) * sin(2*pi*{fb}*time)
Bs2 src2 0 v = {amp*(1-quiet)} * min(time/{ramp}, 1) * cos(2*pi*{fa}*time)
Bs3 src3 0 v = {amp*(1-quiet)} * min(time/{ramp}, 1) * cos(2*pi*{fb}*time)

* electrodes
Rel0 src0 el0 10k
Rel1 src1 el1 10k
Rel2 src2 el2 10k
Rel3 src3 el3 10k
Cel0 el0 in0 2n
Cel1 el1 in1 2n
Cel2 el2 in2 2n
Cel3 el3 in3 2n
Rll0 el0 in0 100meg
Rll1 el1 in1 100meg
Rll2 el2 in2 100meg
Rll3 el3 in3 100meg

* clock and reset, 5 ns edges through 100 Ohm
Vclk  clks  0 pulse(0 {vdd} {tclk/2} 5n 5n {tclk/2-5n} {tclk})
Vrst  rsts  0 pwl(0 0 {3u+quiet} 0 {3.005u+quiet} {vdd})
Rclk  clks  clk   100
Rrst  rsts  rst_n 100

* fast settle off
Vfs   fs    0     0
Cclk  clk   0 5f
Crst  rst_n 0 5f

* sequencer
* Thresholds at half the supply. The bridges stand for the flip-flops:
* 0.35 ns from clock to output and 0.15 ns output edges.
aclkin [rst_n clk] [drst_n dclk] seq_in
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.35n fall_delay=0.35n
aseq [drst_n dclk] [dsync den3 den2 den1 den0] seq
.model seq d_cosim simulation="$ROOT/build/cosim/selkie_seq_cosim.so"
aseqout [dsync den3 den2 den1 den0] [sync en3 en2 en1 en0] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=0.15n t_fall=0.15n
Csync sync 0 5f

* device under test
Xip vdd 0 vref ibias in0 in1 in2 in3 tune0 tune1 tune2 tune3 tune4
+ en0 en1 en2 en3 fs out selkie

* well junctions of the channels, on their outputs inside the top cell
Xwells0 vdd 0 xip.ch0 vref channel_wells
Xwells1 vdd 0 xip.ch1 vref channel_wells
Xwells2 vdd 0 xip.ch2 vref channel_wells
Xwells3 vdd 0 xip.ch3 vref channel_wells

* lead
Clead out 0 10p
Rlead out 0 1meg

.csparam vdd_v={vdd} vref_v={vref} amp_v={amp} fa_v={fa} fb_v={fb}
.csparam tstart_v={tstart} tstop_v={tstop} tmax_v={tmax}

* operating point check on every channel, held quiet
* Magic's netlist names the second-stage node xota_second, and signoff gives
* a deck's xota.second that name only in a channel placed in the deck itself,
* not in the four inside selkie, so the names are chosen from an operating
* point. A name that is not there still fails the check. Unquoted, ngspice
* splits $?&v(...) at the & and reads 0.
.control
alterparam quiet = 1
reset
op
set extracted = "$?&v(xip.xch0.xota_second)"
if $extracted
  set op_check_nodes = ( xip.ch0 xip.ch1 xip.ch2 xip.ch3
+ xip.xch0.xota_second xip.xch1.xota_second xip.xch2.xota_second xip.xch3.xota_second )
else
  set op_check_nodes = ( xip.ch0 xip.ch1 xip.ch2 xip.ch3
+ xip.xch0.xota.second xip.xch1.xota.second xip.xch2.xota.second xip.xch3.xota.second )
end
.endc
.include benches/op_check.spice
.control
alterparam quiet = 0
reset
.endc

.control
set num_threads=1
option numdgt=12
save v(out) v(sync) vdd#branch vvref#branch
tran $&tmax_v $&tstop_v

* power over whole frames
* The window is 60 frames long, so it holds whole frames at any phase.
meas tran ivdd  avg i(vdd)   from=$&tstart_v to=$&tstop_v
meas tran ivref avg i(vvref) from=$&tstart_v to=$&tstop_v
let power_uw = -(ivdd*vdd_v + ivref*vref_v)*1e6
echo "power_uw = $&power_uw"

* samples for the post script
set wr_singlescale
set wr_vecnames
wrdata system.data v(out) v(sync)
echo "tstart tstop amp fa fb vdd" > system.meta
echo "$&tstart_v $&tstop_v $&amp_v $&fa_v $&fb_v $&vdd_v" >> system.meta
.endc
.end
