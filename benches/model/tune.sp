* selkie-probe tune generator: VTUNE at every code
* ----------------------------------------------------------------------------
* tune.sp          tune voltage at every code, for the model's fit
* ----------------------------------------------------------------------------

.param vdd=1.8 vref=0.6
.param code=0

.include benches/drive_fixture.spice

Xdac  vdd 0 vref tune0 tune1 tune2 tune3 tune4 vbp vtune tune_dac
Xbias vdd 0 ibias vbp vbn bias

.control
set num_threads=1
echo "code vtune" > vtune.data
let k = 0
while k < 32
  alterparam code = $&k
  reset
  op
  echo "$&k $&v(vtune)" >> vtune.data
  let k = k + 1
end
.endc
.end
