* selkie-probe channel: operating point and response at every tune code
* ----------------------------------------------------------------------------
* sweep.sp         channel at every tune code, for the model
* ----------------------------------------------------------------------------

.param vdd=1.8 vref=0.6
.param code=0

Vsrc src 0 dc 0 ac 1
.include benches/channel_fixture.spice

* operating point check at every fourth code and the last
.control
set op_check_codes = ( 0 4 8 12 16 20 24 28 31 )
.endc
.include benches/op_check.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* The fit reads only the operating points in dc.data. The responses in
* ac_CODE.data give the transistors' cutoffs that the model is held to.
echo "code vout vtune" > dc.data
let k = 0
while k < 32
  alterparam code = $&k
  reset
  op
  echo "$&k $&v(out) $&v(vtune)" >> dc.data
  ac dec 20 0.1 1meg
  set fname = "ac_{$&k}.data"
  wrdata $fname v(out)
  let k = k + 1
end
.endc
.end
