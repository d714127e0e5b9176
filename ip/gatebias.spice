* ======================================================================
* gatebias.spice  replica gate bias, VG driver and references
* ======================================================================

.subckt gatebias VDD VSS IREF REF_SENSE VG VBUS VTAIL PD READY

* --------------------------------------------------------------------------
* Replica
* --------------------------------------------------------------------------
* Eight 2R legs of the ladder unit, four ladders in all. The gates sit on
* replica_gate, which joins VG once the loop runs.
* The lower units stay at 2 um where the ladder's are 2.04 um. The replica drain sits at VG
* rather than at VBUS, so it sees less channel-length modulation than the ladder, and the
* shorter unit makes up part of that.
xreplica_1a  leg_1 replica_gate VDD   VDD sg13_lv_pmos w=12u l=2u ng=2 ; ladder unit
xreplica_1b  IREF  replica_gate leg_1 VDD sg13_lv_pmos w=12u l=2u ng=2 ; ladder unit
xreplica_2a  leg_2 replica_gate VDD   VDD sg13_lv_pmos w=12u l=2u ng=2 ; ladder unit
xreplica_2b  IREF  replica_gate leg_2 VDD sg13_lv_pmos w=12u l=2u ng=2 ; ladder unit
xreplica_3a  leg_3 replica_gate VDD   VDD sg13_lv_pmos w=12u l=2u ng=2 ; ladder unit
xreplica_3b  IREF  replica_gate leg_3 VDD sg13_lv_pmos w=12u l=2u ng=2 ; ladder unit
xreplica_4a  leg_4 replica_gate VDD   VDD sg13_lv_pmos w=12u l=2u ng=2 ; ladder unit
xreplica_4b  IREF  replica_gate leg_4 VDD sg13_lv_pmos w=12u l=2u ng=2 ; ladder unit
xreplica_5a  leg_5 replica_gate VDD   VDD sg13_lv_pmos w=12u l=2u ng=2 ; ladder unit
xreplica_5b  IREF  replica_gate leg_5 VDD sg13_lv_pmos w=12u l=2u ng=2 ; ladder unit
xreplica_6a  leg_6 replica_gate VDD   VDD sg13_lv_pmos w=12u l=2u ng=2 ; ladder unit
xreplica_6b  IREF  replica_gate leg_6 VDD sg13_lv_pmos w=12u l=2u ng=2 ; ladder unit
xreplica_7a  leg_7 replica_gate VDD   VDD sg13_lv_pmos w=12u l=2u ng=2 ; ladder unit
xreplica_7b  IREF  replica_gate leg_7 VDD sg13_lv_pmos w=12u l=2u ng=2 ; ladder unit
xreplica_8a  leg_8 replica_gate VDD   VDD sg13_lv_pmos w=12u l=2u ng=2 ; ladder unit
xreplica_8b  IREF  replica_gate leg_8 VDD sg13_lv_pmos w=12u l=2u ng=2 ; ladder unit

* dominant pole of the replica loop
xcap_iref_1  IREF VSS cap_cmim w=41u l=41u                             ; 2.5 pF, 10 pF in all
xcap_iref_2  IREF VSS cap_cmim w=41u l=41u                             ; 2.5 pF
xcap_iref_3  IREF VSS cap_cmim w=41u l=41u                             ; 2.5 pF
xcap_iref_4  IREF VSS cap_cmim w=41u l=41u                             ; 2.5 pF

* --------------------------------------------------------------------------
* Power-down and join control
* --------------------------------------------------------------------------
xpd_inv_p    pd_n     PD       VDD    VDD sg13_lv_pmos w=1u   l=0.13u ; minimum logic
xpd_inv_n    pd_n     PD       VSS    VSS sg13_lv_nmos w=0.5u l=0.13u ; minimum logic

* join latch
* Reset (PD or start) dominates. The latch sets once the detector sees VG near
* the replica level, and a kick cannot release it again.
xset_p       set      detect_n VDD    VDD sg13_lv_pmos w=1u   l=0.13u ; minimum logic
xset_n       set      detect_n VSS    VSS sg13_lv_nmos w=0.5u l=0.13u ; minimum logic
xjoin_p1     join_a   PD       VDD    VDD sg13_lv_pmos w=2u   l=0.13u ; three in series
xjoin_p2     join_b   start    join_a VDD sg13_lv_pmos w=2u   l=0.13u ; three in series
xjoin_p3     join     hold_n   join_b VDD sg13_lv_pmos w=2u   l=0.13u ; three in series
xjoin_n1     join     PD       VSS    VSS sg13_lv_nmos w=0.5u l=0.13u ; minimum logic
xjoin_n2     join     start    VSS    VSS sg13_lv_nmos w=0.5u l=0.13u ; minimum logic
xjoin_n3     join     hold_n   VSS    VSS sg13_lv_nmos w=0.5u l=0.13u ; minimum logic
xhold_p1     hold_a   set      VDD    VDD sg13_lv_pmos w=2u   l=0.13u ; two in series
xhold_p2     hold_n   join     hold_a VDD sg13_lv_pmos w=2u   l=0.13u ; two in series
xhold_n1     hold_n   set      VSS    VSS sg13_lv_nmos w=0.5u l=0.13u ; minimum logic
xhold_n2     hold_n   join     VSS    VSS sg13_lv_nmos w=0.5u l=0.13u ; minimum logic
xjoinn_p     join_n   join     VDD    VDD sg13_lv_pmos w=1u   l=0.13u ; minimum logic
xjoinn_n     join_n   join     VSS    VSS sg13_lv_nmos w=0.5u l=0.13u ; minimum logic
xready_p     ready_n  joined   VDD    VDD sg13_lv_pmos w=1u   l=0.13u ; buffers the join for READY
xready_n     ready_n  joined   VSS    VSS sg13_lv_nmos w=0.5u l=0.13u ; minimum logic
xreadyb_p    READY    ready_n  VDD    VDD sg13_lv_pmos w=1u   l=0.13u ; minimum logic
xreadyb_n    READY    ready_n  VSS    VSS sg13_lv_nmos w=0.5u l=0.13u ; minimum logic

* join delay
* The latch sets while VG is still 10 to 40 mV above the replica level. The
* replica gate joins about 10 ns later, once the driver has landed VG on IREF,
* because joining early lifts the replica gate and drags IREF and VG below final.
* The delay rises slowly and falls at once, so PD still parts VG from the replica.
xdelay_p     join_late join_n    VDD  VDD sg13_lv_pmos w=0.5u l=4u    ; about 3 uA, sets the delay
xdelay_n     join_late join_n    VSS  VSS sg13_lv_nmos w=1u   l=0.13u ; fast reset
xdelay_cap   join_late VSS       cap_cmim w=6u l=6u                   ; 55 fF, 8 to 15 ns with xdelay_p
xjoined_n_p  joined_n  join_late VDD  VDD sg13_lv_pmos w=1u   l=0.13u ; minimum logic
xjoined_n_n  joined_n  join_late VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ; minimum logic
xjoined_p    joined    joined_n  VDD  VDD sg13_lv_pmos w=2u   l=0.13u ; drives the switch gates
xjoined_n    joined    joined_n  VSS  VSS sg13_lv_nmos w=1u   l=0.13u ; drives the switch gates

* replica gate switches
xjoin_sw     VG   joined   replica_gate VSS sg13_lv_nmos w=10u l=0.13u ng=2 ; 400 Ohm, it sits inside the loop
xjoin_swp    VG   joined_n replica_gate VDD sg13_lv_pmos w=4u  l=0.13u      ; covers VG near VDD
xdiode_sw    IREF joined_n replica_gate VSS sg13_lv_nmos w=10u l=0.13u ng=2 ; ties 5 pF of gates to IREF fast
xdiode_swp   IREF joined   replica_gate VDD sg13_lv_pmos w=4u  l=0.13u      ; covers IREF near VDD

* VG clamp
xclamp       VG   pd_n VDD VDD sg13_lv_pmos w=4u l=0.13u                  ; lifts 45 pF in about 30 ns

* --------------------------------------------------------------------------
* Start-up
* --------------------------------------------------------------------------
* The start-up device conducts only while VG sits about 0.4 V above IREF,
* which happens when the loop rests near VDD and the reference pulls IREF
* down. It resets the join latch instead of pulling VG, so the loop restarts
* through the same closed-loop precharge as a wake.
xstart       start_drain IREF        VG  VG  sg13_lv_pmos w=4u   l=0.5u ; own well, no body effect
xstart_load  start_drain pd_n        VSS VSS sg13_lv_nmos w=0.5u l=16u  ; under 1 uA, sets the threshold
xstart_inv_p start_n     start_drain VDD VDD sg13_lv_pmos w=0.5u l=0.5u ; weak, low switching point
xstart_inv_n start_n     start_drain VSS VSS sg13_lv_nmos w=1u   l=0.13u ; low switching point
xstart_buf_p start       start_n     VDD VDD sg13_lv_pmos w=1u   l=0.13u ; minimum logic
xstart_buf_n start       start_n     VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; minimum logic

* clear a stale detector decision while start is high
xstart_fb    fb_load     start       VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; gate charge only
xstart_det   detect_n    start_n     VDD VDD sg13_lv_pmos w=1u   l=0.13u ; beats the 1 uA detector load

* --------------------------------------------------------------------------
* VG driver
* --------------------------------------------------------------------------
* bias from the replica gate
* The PD switches sit on the drain side, so no source edge couples into the
* replica gate at wake. The bias branch has no PD switch: it stays on in PD
* while the reference is on, so VTAIL and the collector standby keep their level.
xtail        tail_top replica_gate VDD      VDD sg13_lv_pmos w=12u l=2u ng=2    ; ladder unit, 26 uA
xtail_sw     tail     PD           tail_top VDD sg13_lv_pmos w=10u l=0.13u ng=2 ; 8 mV drop at 26 uA
xbias_p1     bias_mid replica_gate VDD      VDD sg13_lv_pmos w=6u  l=2u         ; half unit, two in series
xbias_p2     bias_n   replica_gate bias_mid VDD sg13_lv_pmos w=6u  l=2u         ; half unit, 6.8 uA
xbias_n      bias_n   bias_n       VSS      VSS sg13_lv_nmos w=4u  l=1u ng=4    ; 1.7 uA per finger

* input pair
* The driver senses IREF on a pin of its own, REF_SENSE, which the top cell joins to IREF.
* The stability bench opens the replica loop there.
xinput_ref   sink_gate REF_SENSE tail tail sg13_lv_pmos w=80u l=0.5u ng=16 ; weak inversion at 13 uA
xinput_fb    fb_load   VG        tail tail sg13_lv_pmos w=80u l=0.5u ng=16 ; matches xinput_ref

* loads
* Each load is a diode in parallel with a fixed sink of about three quarters
* of the half-tail, so the diodes share about 7 uA, many times the 0.6 uA that
* sink, bias and tail mismatch moves. A larger share would cost output
* conductance, which the VG kick of a code step needs.
xload_ref_cs sink_gate bias_n    VSS VSS sg13_lv_nmos w=5.5u l=1u ng=5 ; 9.7 uA, long for output resistance
xload_fb_cs  fb_load   bias_n    VSS VSS sg13_lv_nmos w=5.5u l=1u ng=5 ; matches xload_ref_cs
xload_ref_d  sink_gate sink_gate VSS VSS sg13_lv_nmos w=2u l=0.2u ng=2 ; short, fast mirror pole
xload_fb_d   fb_load   fb_load   VSS VSS sg13_lv_nmos w=2u l=0.2u ng=2 ; matches xload_ref_d

* class-AB output
xsink        VG          sink_gate   sink_source VSS sg13_lv_nmos w=88u l=0.2u  ng=88 ; 44 diode copies, 185 uA idle, 0.7 mA peak
xsink_en     sink_source pd_n        VSS         VSS sg13_lv_nmos w=20u l=0.13u ng=4  ; 30 Ohm, stacks the sink off in PD
xlevel       source_gate fb_load     VSS         VSS sg13_lv_nmos w=2u  l=0.2u  ng=2  ; one diode copy, more at its higher drain
xsource_d    source_gate source_gate VDD         VDD sg13_lv_pmos w=4u  l=0.2u  ng=4  ; one 22nd of xsource
xsource      VG          source_gate VDD         VDD sg13_lv_pmos w=88u l=0.2u  ng=88 ; 185 uA idle, pairs with xsink

* source keep-alive
* While VG slews down the feedback side is cut off. Two bias fingers keep
* xsource at about 75 uA, so source_gate waits near its working level and
* the source catches VG without undershoot. The same floor keeps the
* class-AB idle up whatever the load mismatch.
xkeep        source_gate bias_n      keep_source VSS sg13_lv_nmos w=2u   l=1u ng=2    ; two bias fingers, 3.5 uA
xkeep_en     keep_source pd_n        VSS         VSS sg13_lv_nmos w=0.5u l=0.13u ; off in PD

* precharge boost
* Until the latch sets, a second tail unit doubles the pair current, so the
* sink slews VG at about 1 mA at wake and at start-up. The detector trips
* 10 to 40 mV above the replica level and the normal driver lands VG.
xboost_p1    boost_a     PD          VDD         VDD sg13_lv_pmos w=2u   l=0.13u ; two in series
xboost_p2    boost       join        boost_a     VDD sg13_lv_pmos w=2u   l=0.13u ; two in series
xboost_n1    boost       PD          VSS         VSS sg13_lv_nmos w=0.5u l=0.13u ; minimum logic
xboost_n2    boost       join        VSS         VSS sg13_lv_nmos w=0.5u l=0.13u ; minimum logic
xboost_inv_p boost_off   boost       VDD         VDD sg13_lv_pmos w=1u   l=0.13u ; minimum logic
xboost_inv_n boost_off   boost       VSS         VSS sg13_lv_nmos w=0.5u l=0.13u ; minimum logic
xtail_boost  boost_top   replica_gate VDD         VDD sg13_lv_pmos w=12u l=2u ng=2    ; ladder unit, 26 uA
xboost_sw    tail        boost_off   boost_top   VDD sg13_lv_pmos w=2u  l=0.13u ng=1  ; narrow for PD leakage, off once set

* power-down pulls
xoff_sink    sink_gate   PD   VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; gate charge only
xoff_fb      fb_load     PD   VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; gate charge only
xoff_source  source_gate pd_n VDD VDD sg13_lv_pmos w=1u   l=0.13u ; gate charge only

* slew detector
* Pulls detect_n low once the feedback diode carries 0.65 uA, a fifth of its
* idle current and half of its lowest on the mismatch samples.
xdetect      detect_n fb_load      VSS VSS sg13_lv_nmos w=4u l=0.2u ng=4 ; two copies of xload_fb_d
xdetect_ld   detect_n replica_gate VDD VDD sg13_lv_pmos w=1u l=4u        ; long, about 1.3 uA
xdetect_off  detect_n pd_n         VDD VDD sg13_lv_pmos w=1u l=0.13u     ; gate charge only

* --------------------------------------------------------------------------
* VG decoupling
* --------------------------------------------------------------------------
xdecap_1     VDD VG VDD VDD sg13_lv_pmos w=370u l=2u ng=37 ; 9 pF, short fingers settle in 1 ns
xdecap_2     VDD VG VDD VDD sg13_lv_pmos w=370u l=2u ng=37 ; 9 pF
xdecap_3     VDD VG VDD VDD sg13_lv_pmos w=370u l=2u ng=37 ; 9 pF
xdecap_4     VDD VG VDD VDD sg13_lv_pmos w=370u l=2u ng=37 ; 9 pF

* --------------------------------------------------------------------------
* VBUS reference
* --------------------------------------------------------------------------
* The pair hangs on replica_gate, which equals VG once joined, so VBUS also
* holds its level in PD while the reference is on.
xbus_p1      bus_mid replica_gate VDD     VDD sg13_lv_pmos w=6u l=2u ; half unit, two in series
xbus_p2      VBUS    replica_gate bus_mid VDD sg13_lv_pmos w=6u l=2u ; half unit, 6 uA
xbus_r1      VBUS    bus_r VSS     rppd w=0.5u l=30u          ; 15 kOhm
xbus_r2      bus_r   VSS   VSS     rppd w=0.5u l=30u          ; 15 kOhm, 0.19 V at 6 uA
xbus_cap     VBUS    VSS   cap_cmim w=20u l=20u               ; 0.6 pF against coupled kicks

* --------------------------------------------------------------------------
* VTAIL reference
* --------------------------------------------------------------------------
xtail_sink   VTAIL bias_n VSS VSS sg13_lv_nmos w=3u  l=1u ng=3 ; three bias fingers, 5.5 uA
xtail_diode  VTAIL VTAIL  VDD VDD sg13_lv_pmos w=20u l=1u ng=2 ; copied 1:1 by every auxamp tail

.ends gatebias
