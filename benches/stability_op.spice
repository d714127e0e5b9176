* ======================================================================
* stability_op.spice  first stage of the stability bench: the operating point at code 0
* ======================================================================
* The nodesets are those of benches/start.spice, which stability.sh writes into the deck with
* the leaf cells' paths. From the four gate-bias nodesets alone the point took the transient
* fallback at tt sample 2. Its node voltages start the next stage.

.control
set num_threads=1
op
wrnodev next.ic
.endc
