* .spiceinit   ngspice settings for decks run from the project root
* The kit's compatibility mode, as the sign-off runs it. Without it a deck
* run by hand reads f_lc 6.5 % lower at fast_hot.
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
