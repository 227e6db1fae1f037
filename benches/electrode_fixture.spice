* ----------------------------------------------------------------------------
* electrode_fixture.spice   electrode from source src to channel input in
* ----------------------------------------------------------------------------
* Its resistance is left noiseless: the binding noise figure excludes it.
* The 100 MOhm carries the electrode's DC to Cin.
Rel   src  el   10k    noisy=0
Cel   el   in   2n
Rell  el   in   100meg noisy=0
