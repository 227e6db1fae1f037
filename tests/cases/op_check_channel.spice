* ----------------------------------------------------------------------------
* op_check_channel.spice   channel schematic in its fixture at code 13
* ----------------------------------------------------------------------------
* Code 13 lies nearest 10 Hz at tt.
.param vdd=1.8 vref=0.6
.param code=13
.include cells/channel.spice
.include cells/tune_dac.spice
.include cells/bias.spice
.include cells/mux4.spice

Vsrc src 0 dc 0 ac 1
.include benches/channel_fixture.spice
