* ----------------------------------------------------------------------------
* electrode_fixture.spice   electrode from source src to channel input in
* ----------------------------------------------------------------------------
* The resistance is noiseless unless electrode_noisy is 1, because the
* binding noise figure is the amplifier's own. The 100 MOhm carries the
* electrode's DC to Cin.
.param electrode_noisy=0
Rel   src  el   10k    noisy={electrode_noisy}
Cel   el   in   2n
Rell  el   in   100meg noisy=0
