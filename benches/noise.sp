* selkie-probe channel: input-referred noise at the code nearest 10 Hz
* ----------------------------------------------------------------------------
* noise.sp         input-referred noise of one channel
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
let vout_dc = v(out)
echo "code = $&best_code"
echo "vout_v = $&vout_dc"

* binding band, then the wide band
* inoise_total is the output noise referred through the gain from the
* source ahead of the electrode, integrated over the sweep.
noise v(out) vsrc dec 40 100 10k
let vin_uvrms = inoise_total * 1e6
echo "vin_uvrms = $&vin_uvrms"
noise v(out) vsrc dec 40 10 10k
let vin_wide_uvrms = inoise_total * 1e6
echo "vin_wide_uvrms = $&vin_wide_uvrms"

* binding band again with the electrode's 10 kOhm noisy
alterparam electrode_noisy = 1
reset
noise v(out) vsrc dec 40 100 10k
let vin_electrode_uvrms = inoise_total * 1e6
echo "vin_electrode_uvrms = $&vin_electrode_uvrms"
.endc
.end
