* ===========================================================================
* .spiceinit: ngspice settings for the benches
* ===========================================================================

* Skips the model parameter range check, which takes a third of the load time
set ng_nomodcheck
