* selkie-probe channel: recovery from a falling 300 mV electrode step
* ----------------------------------------------------------------------------
* step.sp          recovery from a falling electrode step
* ----------------------------------------------------------------------------

.param vdd=1.8 vref=0.6
.param code=0
.param vin_dc=0.3 vstep=0.3 tedge=10u
.param tstep=0.2 tstop=5 tmax=1m

* The electrode falls from 300 mV to 0 V, so the bench takes no node below
* ground. The search and the transient's operating point both see 300 mV.
Vsrc src 0 dc {vin_dc} ac 1
+ pwl(0 {vin_dc} {tstep} {vin_dc} {tstep+tedge} {vin_dc-vstep})
.include benches/channel_fixture.spice
.include benches/nearest_10hz.spice
.include benches/op_check.spice

.csparam tstep_v={tstep} tstop_v={tstop} tmax_v={tmax} vstep_v={vstep}

.control
set num_threads=1
if best_code lt 0
  echo "no tune code gives an output DC within 0.45 to 0.85 V"
  quit 1
end

* output DC at the chosen code
op
let vout_dc = v(out)
if (vout_dc lt 0.45) or (vout_dc gt 0.85)
  echo "output DC $&vout_dc V lies outside 0.45 to 0.85 V"
  quit 1
end
set vout_dc = "$&vout_dc"

* cutoff estimate, as the search makes it
ac dec 1 10 1k
let ratio = mag(v(out)[0]) / mag(v(out)[2])
let flc_hz = 10 * sqrt(abs(1 / (ratio * ratio) - 1))
echo "code = $&best_code"
echo "flc_hz = $&flc_hz"
echo "vout_dc = $vout_dc"
set flc_hz = "$&flc_hz"

* step and recovery
save v(out)
tran $&tmax_v $&tstop_v 0 $&tmax_v
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata step.data v(out)
echo "code flc tstep tstop vstep vout_dc" > step.meta
echo "$&best_code $flc_hz $&tstep_v $&tstop_v $&vstep_v $vout_dc" >> step.meta
.endc
.end
