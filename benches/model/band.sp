* selkie-probe channel: band, noise and rails at one code
* ----------------------------------------------------------------------------
* band.sp          channel band, noise and output rails, for the model's fit
* ----------------------------------------------------------------------------

.param vdd=1.8 vref=0.6
.param code=0
.param rdown=1e15 rup=1e15

Vsrc src 0 dc 0 ac 1
.include benches/channel_fixture.spice

* The rails are found with VTUNE pulled away from the tune generator, to
* ground for the high rail and to VDD with VREF at ground for the low one.
* Both pulls are open in the other runs.
Rdown  vtune 0   {rdown}
Rup    vtune vdd {rup}

.include benches/op_check.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

op
echo "vout vtune" > op.data
echo "$&v(out) $&v(vtune)" >> op.data

* response, with the electrode's series resistor as the current probe
ac dec 20 0.1 1meg
wrdata band.data v(out) v(in) v(el)

* input-referred noise density against the source
noise v(out) vsrc dec 20 10 100k
setplot noise1
wrdata noise.data inoise_spectrum

* rails
echo "rail_high rail_low" > rails.data
alterparam rdown = 1
reset
op
set rail_high = "$&v(out)"
alterparam rdown = 1e15
alterparam rup = 1
alterparam vref = 0
reset
op
echo "$rail_high $&v(out)" >> rails.data
.endc
.end
