* ======================================================================
* stability_loops.spice  loop gain of the four loops at one code, then the step to the next
* ======================================================================
* Each stage starts from nodesets on every node, the node voltages that the stage before it
* wrote, so each operating point below converges by Newton iteration in a few steps where a
* start from the four gate-bias nodesets takes gmin stepping (doc/failures.rst, entry 25,
* attempt 7).

.control
set num_threads=1
let code = @vcode[dc]
let next = @vnext[dc]
let supply = @vdd[dc]
let pins = vector(2)
let pins[0] = 0.45
let pins[1] = supply - 0.25

* ---- every loop at this code and both output ends ---------------------------------
* Each loop is read through its own 0 V probe: T = -v(return)/v(sense), so a negative
* feedback loop starts at 0 degrees and the margin is 180 degrees plus its phase where |T| = 1.
let j = 0
while j lt 2
  alter vout = pins[j]
  let loop = 0
  while loop lt 4
    alter @vlref[acmag] = 0
    alter @vlout[acmag] = 0
    alter @vldump[acmag] = 0
    alter @vlcas[acmag] = 0
    if loop eq 0
      alter @vlref[acmag] = 1
    end
    if loop eq 1
      alter @vlout[acmag] = 1
    end
    if loop eq 2
      alter @vldump[acmag] = 1
    end
    if loop eq 3
      alter @vlcas[acmag] = 1
    end
    ac dec 10 1k 2g
    if loop eq 0
      let gain = -v(iref)/v(ref_sense)
    end
    if loop eq 1
      let gain = -v(bus_out)/v(out_sense)
    end
    if loop eq 2
      let gain = -v(bus_dump)/v(dump_sense)
    end
    if loop eq 3
      let gain = -v(tap)/v(cas_sense)
    end
    let gain_db = db(gain)
    let phase = cph(gain)*180/pi
    meas ac crossover when gain_db=0 fall=1
    meas ac phase_at find phase at=crossover
    let dc_gain_db = gain_db[0]
    let phase_margin_deg = 180 + phase_at - phase[0]
    if abs(phase[0]) gt 90
      let phase_margin_deg = -180
    end
    let crossover_mhz = crossover/1e6
    print loop code pins[j] dc_gain_db crossover_mhz phase_margin_deg
    destroy
    let loop = loop + 1
  end
  let j = j + 1
end

* ---- auxamp tail headroom, at code 63 ----------------------------------------------
* Source-drain voltage of each tail less the 0.1 V overdrive that the VTAIL diode is sized
* for, from node voltages only, because extraction renumbers devices. Below zero the tail
* is in triode. The tails are read by their names in the extracted collectors, where each
* is labelled.
if code eq 63
  op
  let vsg_tail = v(vdd) - v(vtail)
  let tail_margin_out = v(vdd) - v(xcol.xamp_out_tail) - 0.1
  let tail_margin_dump = v(vdd) - v(xcol.xamp_dump_tail) - 0.1
  let tail_margin_cas = v(vdd) - v(xcol.xamp_cas_tail) - 0.1
  print vsg_tail tail_margin_out tail_margin_dump tail_margin_cas
  destroy
end

* ---- the step to the next stage's code ----------------------------------------------
* The code steps at 10 ns and the loops settle for 400 ns, three times the longest full-scale
* step of the step bench. The node voltages at the end start the next stage.
if next ne code
  alter vout = pins[0]
  tran 1n 410n 0 2n
  wrnodev next.ic
end
.endc
