* selkie-probe channel: distortion of a 1 kHz tone on 300 mV of electrode DC
* ----------------------------------------------------------------------------
* thd.sp           distortion of one channel on electrode offset
* ----------------------------------------------------------------------------

.param vdd=1.8 vref=0.6
.param code=0
.param vin_pp=0.002 vin_dc=0.3 f0=1k

* The source keeps 300 mV at every code so that the search and the tone
* see the same electrode offset. The tone alone moves OUT by 1.7 mV in its
* first 10 us at 2 mVpp, so quiet turns it off while the operating point
* check runs.
.param quiet=0
Vsrc src 0 dc {vin_dc} ac 1 sin({vin_dc} {vin_pp/2*(1-quiet)} {f0})
.include benches/channel_fixture.spice
.include benches/nearest_10hz.spice

.csparam vin_pp_v={vin_pp} f0_v={f0}

* operating point check with the tone off
.control
alterparam quiet = 1
reset
.endc
.include benches/op_check.spice
.control
alterparam quiet = 0
reset
.endc

.control
set num_threads=1
if best_code lt 0
  echo "no tune code gives an output DC within 0.45 to 0.85 V"
  quit 1
end

* operating point with the offset across Cin
op
let cin_dc = v(in)
let vout_dc = v(out)
set cin_dc = "$&cin_dc"
set vout_dc = "$&vout_dc"

* 100 ms tone, last ten periods to the post script
save v(out)
tran 1u 100m 0 2u
set wr_singlescale
set wr_vecnames
option numdgt=9
linearize v(out)
wrdata thd.data v(out)
echo "code f0 tstop vin_pp cin_dc vout_dc" > thd.meta
echo "$&best_code $&f0_v 0.1 $&vin_pp_v $cin_dc $vout_dc" >> thd.meta
.endc
.end
