* ======================================================================
* stability_op.spice  first stage of the stability bench: the operating point at code 0
* ======================================================================
* From the four gate-bias nodesets alone, Newton iteration fails and gmin stepping finds the
* point (doc/failures.rst, entry 18). Its node voltages start the next stage.

.nodeset v(vg)={vg_start} v(iref)={vg_start} v(xgb.replica_gate)={vg_start} v(xgb.join)={vdd}

.control
set num_threads=1
op
wrnodev next.ic
.endc
