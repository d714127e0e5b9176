* ======================================================================
* start63.spice  working-state nodesets of the core, awake at code 63
* ======================================================================

* The counterpart of benches/start.spice for a bench that starts at code 63. From the four
* gate-bias nodesets alone the fullscale bench's first point took the transient fallback on
* tt sample 3, and from these it converges by gmin stepping (doc/failures.rst, entry 21).

* ---- gate bias ---------------------------------------------------------------
.nodeset v(xdut.xcore.vg)={vg_start} v(iref)={vg_start} v(xdut.xcore.xgb.replica_gate)={vg_start}
.nodeset v(xdut.xcore.xgb.join)={vdd}     v(xdut.xcore.xgb.join_n)=0       v(xdut.xcore.xgb.join_late)={vdd}
.nodeset v(xdut.xcore.xgb.joined)={vdd}   v(xdut.xcore.xgb.joined_n)=0     v(xdut.xcore.xgb.hold_n)=0
.nodeset v(xdut.xcore.xgb.set)={vdd}      v(xdut.xcore.xgb.detect_n)=0     v(xdut.xcore.xgb.pd_n)={vdd}
.nodeset v(xdut.xcore.xgb.start)=0        v(xdut.xcore.xgb.start_n)={vdd}  v(xdut.xcore.xgb.ready_n)=0
.nodeset v(xdut.xcore.xgb.boost)=0        v(xdut.xcore.xgb.boost_off)={vdd} v(xdut.xcore.ready)={vdd}

* ---- input buffers and drivers at code 63 ---------------------------------------
.nodeset v(xdut.xcore.pdi)=0 v(xdut.xcore.testi)=0 v(xdut.xcore.swt)={vg_start}
.nodeset v(xdut.xcore.di0)={vdd} v(xdut.xcore.di1)={vdd} v(xdut.xcore.di2)={vdd} v(xdut.xcore.di3)={vdd} v(xdut.xcore.di4)={vdd} v(xdut.xcore.di5)={vdd}
.nodeset v(xdut.xcore.xin.xb0.x)=0 v(xdut.xcore.xin.xb1.x)=0 v(xdut.xcore.xin.xb2.x)=0
.nodeset v(xdut.xcore.xin.xb3.x)=0 v(xdut.xcore.xin.xb4.x)=0 v(xdut.xcore.xin.xb5.x)=0
.nodeset v(xdut.xcore.swo0)={vg_start} v(xdut.xcore.swo1)={vg_start} v(xdut.xcore.swo2)={vg_start}
.nodeset v(xdut.xcore.swo3)={vg_start} v(xdut.xcore.swo4)={vg_start} v(xdut.xcore.swo5)={vg_start}
.nodeset v(xdut.xcore.swd0)={vdd} v(xdut.xcore.swd1)={vdd} v(xdut.xcore.swd2)={vdd}
.nodeset v(xdut.xcore.swd3)={vdd} v(xdut.xcore.swd4)={vdd} v(xdut.xcore.swd5)={vdd}
.nodeset v(xdut.xcore.xdrv.xb0.db)=0 v(xdut.xcore.xdrv.xb0.on_out)=0 v(xdut.xcore.xdrv.xb0.on_dump)={vdd}
.nodeset v(xdut.xcore.xdrv.xb0.selo)={vdd} v(xdut.xcore.xdrv.xb0.seld)=0
.nodeset v(xdut.xcore.xdrv.xb1.db)=0 v(xdut.xcore.xdrv.xb1.on_out)=0 v(xdut.xcore.xdrv.xb1.on_dump)={vdd}
.nodeset v(xdut.xcore.xdrv.xb1.selo)={vdd} v(xdut.xcore.xdrv.xb1.seld)=0
.nodeset v(xdut.xcore.xdrv.xb2.db)=0 v(xdut.xcore.xdrv.xb2.on_out)=0 v(xdut.xcore.xdrv.xb2.on_dump)={vdd}
.nodeset v(xdut.xcore.xdrv.xb2.selo)={vdd} v(xdut.xcore.xdrv.xb2.seld)=0
.nodeset v(xdut.xcore.xdrv.xb3.db)=0 v(xdut.xcore.xdrv.xb3.on_out)=0 v(xdut.xcore.xdrv.xb3.on_dump)={vdd}
.nodeset v(xdut.xcore.xdrv.xb3.selo)={vdd} v(xdut.xcore.xdrv.xb3.seld)=0
.nodeset v(xdut.xcore.xdrv.xb4.db)=0 v(xdut.xcore.xdrv.xb4.on_out)=0 v(xdut.xcore.xdrv.xb4.on_dump)={vdd}
.nodeset v(xdut.xcore.xdrv.xb4.selo)={vdd} v(xdut.xcore.xdrv.xb4.seld)=0
.nodeset v(xdut.xcore.xdrv.xb5.db)=0 v(xdut.xcore.xdrv.xb5.on_out)=0 v(xdut.xcore.xdrv.xb5.on_dump)={vdd}
.nodeset v(xdut.xcore.xdrv.xb5.selo)={vdd} v(xdut.xcore.xdrv.xb5.seld)=0

* ---- buses, references and collector gates ---------------------------------------
.nodeset v(xdut.xcore.vbus)=0.195 v(xdut.xcore.bus_out)=0.19 v(xdut.xcore.bus_dump)=0.19 v(xdut.xcore.tap)=0.197
.nodeset v(xdut.xcore.vtail)={vdd - 0.41}
.nodeset v(xdut.xcore.xcol.gate_out)=0.35 v(xdut.xcore.xcol.gate_mir)=0.35
.nodeset v(xdut.xcore.xcol.gate_dump)=0.24 v(xdut.xcore.xcol.gate_cas)=0.51
