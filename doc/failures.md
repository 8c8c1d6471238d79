# Design failures

Each entry is a failure met while building the design, with its cause and the fix that the design now carries. The figures in these notes were read off development runs made while building (the block benches under `signoff sim`, and ad-hoc ngspice decks outside the project), mostly at the typical corner. CI does not repeat those runs; the figures that CI makes are in the README.

## Bias

**The pb copies ran 40% high.** The NMOS copies that feed the pb diodes drew 1.45 uA against 1.03 uA in the core, because a thin-oxide NMOS in weak inversion moves about 14% for 0.2 V more drain voltage even at l = 4u. The copies and the core diode are now cascoded from a 0.25 uA stacked-diode branch, which brings them within 1%.

**The start-up leg was never exercised.** With the leg opened the core still started from its own coupling during the supply ramp, so nothing showed that the leg worked. A core that starts only by luck of the ramp can stay off on a slower ramp. The core gates now have 2 pF bypass capacitors to their own rails, which also steady them against supply steps, and only the start-up leg takes the core out of its zero-current state. The bias still settles in 6.0 us at slow.

**The start-up leg let go too early.** The sensing device released the leg at about 0.1 uA of core current, and the lines then crawled for 4 us. The sensing device is now a quarter copy of the core, so the leg holds until about 0.4 uA.

## Reference divider

**Wide single-finger switches.** A single 40 um finger had a higher on-resistance than a 20 um one in the kit model. Switches are now drawn in 5 um fingers (30u as ng = 6), 1.3 kOhm at mid-rail at slow.

**Mirror headroom at slow.** A cascode bias resistor in rhigh dropped 0.2 V at wcs and left the PMOS output cascode 76 mV. It is now a 120 kOhm rppd drop, which leaves 0.13 to 0.15 V on each device at slow.

## OTA, CMFB and integrator

**Wide single-finger PMOS.** A 40 um PMOS drawn as one finger needed 0.52 V of gate drive against 0.37 V as ten 4 um fingers. Every wide device is drawn as 4 to 5 um fingers.

**Common-mode latch at the operating point.** The operating point settled with both outputs at 0 V and the input pair off, because the fixed share of the fold current could balance the sinks alone. The fixed share was cut to 0.6 uA, so low outputs starve the fold and the loop restarts.

**35 mV common-mode offset.** The cmc transistor (3.5u/1u) balanced 35 mV below the CMFB reference because the thin-oxide NMOS carries much more current at a high drain voltage. The cmc transistor is now the same device as the reference diode.

**Second-stage sinks ran 25% high.** Twenty copies of nb1 gave 25.5 uA at vcm instead of 20 uA, again from the output conductance of the thin-oxide NMOS. Sixteen copies are used.

**vcm collapsed during clear.** With clr and azs both on, the outputs were tied to vcm through the switches and the CMFB offset drove the 60 kOhm vcm divider, which fell to 0 V in simulation. A second switch pair on clrb now opens the auto-zero path to vcm during clear, so the summing nodes follow the outputs in that clock.

**Auto-zero residual of 0.82 mV at slow.** The two series switch pairs of the previous fix made the auto-zero path about 16 kOhm at slow, 650 ns with Cint, too slow for the 750 ns window. They are now 40 um and 80 um pairs with a 0.8 kOhm rppd in series, whose resistance also keeps the 40 pF load resistive near the auto-zero crossover.

**45 degrees of common-mode margin at fast.** Fold sources 2 um long put 0.7 pF on the control node. They are now 1 um long, which gives 71 to 94 degrees.

**Name clash between blocks.** The T-switch middle nodes were first called tp and tn, the names of the reference steering lines, and a bench that shared them pulled vcm to ground. They are now midp and midn.

## Detector, input resistors and canceller

**Detector offset from the third-stage sink.** The sink's drain sat at the stage output rather than at the second stage's tail, and the thin-oxide NMOS output conductance gave 50 to 250 uV of offset and fine delays up to 113 ns at slow. The sink is cascoded by a copy of the second-stage pair, which leaves 26 uV or less.

**Coarse delay of 21 to 26 ns at slow.** The first-stage pole and the slow second-stage swing were too slow. Smaller second-stage devices (1u/0.35u) and a 4/3/3 uA split give 15.3 ns.

**Weak transmission gates at minimum length.** At l = 0.13u a gate measured 22.6 kOhm at mid-rail at slow, because the halo implant raises the threshold of short devices. The input switches use l = 0.3u, four to five times stronger.

**Canceller loop gain too low.** The amplifier had 37 dB, because the thin-oxide NMOS reaches a gm/gds of only 30 to 50, and a sink running 17% high added 0.5 mV of offset and 2.85 mV of drift. A cascode on the sink, gated from vcm, cut the offset to 0.09 mV and the drift to 1.45 mV.

**Junction areas in the wrong unit.** Areas written as `as=1.5u` are 1.5e-6 m2, and the detector crawled with delays near 100 us. Areas are written in p (um2).

**Resistor ratio behind a stored offset.** The notes from here to the end of this section are of the canceller that stores its amplifier's offset while int is low, which is the design now drawn. With the canceller's offset stored (first attempt, `cmloop --samples 10`), x agreed with vcm within 0.2 mV in every sample, yet drv moved up to 2.2 mV beyond twice that error and the worst drift read 3.72 mV (sample 7). The rest of the spread was the Rf/Rs ratio of the rhigh units, about 0.7% sigma. The sense and feedback network is now 25 rppd units of 100 kOhm, whose ratio spreads by under 0.1%.

**Load step between the rest and Integrate.** The matched pair draws 2 (drv - vcm)/400 kOhm only during Integrate, so the stored state missed the second stage's answer to that current. With a first-stage gain near 16, the 0.5 uA step at vcm +- 0.1 V moved x by about 0.5 mV (first attempt, typical). A 400 kOhm path from each end of the pair to its input keeps that load while int is low, and the drift at typical fell from 2.17 to 0.69 mV in a screening run.

**Storage loop too slow for the shortest rest.** With 1 pF on each storage node, the capacitor sat on x behind 250 kOhm and the int-low loop kept only 40 to 45 degrees. At slow it was still ringing at the end of the 2 us rest between back-to-back conversions (nz - nr at -0.60 mV against -0.06 mV settled). At 0.5 pF the margins are 53, 58 and 49 degrees at typical, slow and fast.

**Sampling while x moves.** At the rising int edge x jumped by up to 20 mV through the switch overlaps, and nz took part of that while its switch was still closing, so the drift at fast read 1.74 mV. Every switch but the two storage switches now takes int through 50 kOhm, a few ns late, which brought fast to 1.31 mV.

**Storage nodes coupled unequally in the first layout.** With the first canceller layout extracted, the drift read 2.84, 2.46 and 3.58 mV and x sat 1.3 mV above vcm. The extraction showed 0.85 fF from intb to nz against 0.08 fF to nr, from the gate contacts around the nz switch. The nz and nr switches are now mirror images with both gate contacts on the storage side and their tracks side by side, which read 0.64, 0.84 and 0.97 mV.

**Storage nodes without a dc path in the loop benches.** With int high an operating point leaves nz and nr wherever leakage puts them, so an ac case would measure another circuit. Both loop benches of the canceller take the storage levels from an operating point with int low and hold them through 1 GOhm, and a storage node missing from the netlist voids the run (checked on a copy with nz renamed).

**Drifted start with the offset stored.** At slow, after the drifted start of the drift bench, vcm was still settling at the first rising int edge. The integrator's output common mode recovered from cmc at the supply over about 28 us and, through the integrating capacitors, swung vcm between 0.24 and 0.95 V, so at 23 us vcm was falling at about 65 mV/us. The storage loop lagged by 25 mV, so nz and nr were held 25 mV apart and 80 mV above the vcm that the sensing pair later saw. On the tail they shared, the storage pair took nearly all the current in weak inversion, drv ran to 0.07 V, and the summing nodes' common mode fell to 0.33 V through the ramps: the conversion read 588 against 575 (`signoff sim signoff/tidslope.toml drift --corner slow --schematic`). The earlier canceller has no memory and simply followed vcm. Each pair now has its own 0.5 uA tail, so a stored error can't starve the sensing pair, and the same run reads 575 twice. With the canceller drawn, the drift bench reads 0, 1 and 0 LSB at typical, slow and fast, and at slow 41.8 mV is still stored at the first edge, so the 1 LSB there is the whole margin of the row.

**Pair ends coupled unequally to int.** In a drawing of the earlier canceller (not kept) bp left the pair's array at one end and bn ran beside the int track across the second stage, which gave 7.0 fF from int to bn against 2.1 fF to bp in the merged extraction. The array moved midway between the two T-switch groups with mirror-image routes (4.41 and 4.48 fF). The nominal drift did not change.

## Top level

**The state machine counted every clock edge twice.** The logic bridge had separate low and high thresholds, so a clock edge that a timestep caught between them reached Icarus as unknown, and 0 to x and x to 1 are both rising edges in Verilog. At a tight tolerance the integration lasted 17 clocks instead of 32 and the codes were wrong. The bridge now has one threshold at mid-rail.

**Runs stopped on a too-small timestep at a detector flip.** With the truncation-error tolerance of the bridges at 7 the slow convert run stopped at 93 us, and at 3 one of the 40 ratio samples stopped at 132 us, both while the detector's third stage was switching. A tighter Newton limit did not help. The slow run went through at 3, and the ratio sample went through once a 1 TOhm shunt from every node to ground was added (ngspice's rshunt, 0.6 pA at mid-rail). The convert and ratio decks carry both settings, and the convert codes at every corner are the same as before.

**Operating point of the whole converter.** ngspice could not find the operating point of the converter with its state machine. The convert and ratio benches now ramp the supply from zero in 10 us and start from the transient's initial conditions, as the part powers up in use.

**Too-small timesteps with the core extracted.** With the drawn leaves extracted, the runs that carry the state machine stop on a too-small timestep at a detector flip, and each solver setting stops in other runs. At reltol 1e-3 and trtol 3 the convert run at slow and 4 of the 40 ratio samples stopped; at reltol 2e-3 the ratio run at slow, one sample and the drift run at typical; at reltol 2e-3 with trtol 2 the ratio run at slow; at reltol 1e-3 with trtol 2 one of those samples (38). Where two settings both finished, the ratio and residual agreed within 0.002 points and the codes were equal. The convert bench now runs at reltol 2e-3, which finished all its runs, and the ratio and drift benches at reltol 1e-3 with trtol 2. The cause inside the detector's flip is not found. A second ngspice run in the same process cannot help, because Icarus does not restart under d_cosim (the second run hangs with no co-simulator ports). The convert, ratio and drift benches are therefore command benches: benches/tran_retry.py runs the deck and, when the transient stops on a too-small timestep, runs it afresh at the next setting in the configuration's list (reltol 1e-3 with trtol 2, reltol 2e-3 with trtol 3, reltol 2e-3 with trtol 2) and prints which one finished as solver_attempt. A run that finishes with any ngspice error is not retried, and a run that stops at every setting fails. In `signoff sim ... ratio --corner typ` the first setting stopped at 19.5 us and the second finished with a ratio error of 0.1439%, equal to a plain run at that setting.

**The retry script lost the state machine in CI.** The first version wrote the project's absolute path into d_cosim's sim_args. ngspice lower-cases that argument, so in CI's clone under a mixed-case temporary folder Icarus found no file, the converter never converted, and every ratio run failed its measurements. The project folder used while designing is all lower case, so no run there showed it. The script now links the project into each run folder under a lower-case name and gives d_cosim that relative path, and an 'Unable to open' line fails the run.

**vcm rang after a power-up.** The start-up rows were first judged on the bias alone, with unit mirrors and 20 pF on vcm (5.1, 6.0 and 4.3 us at typical, slow and fast), which never met the converter's idle configuration or its CMFB. The startup bench now runs the whole converter with the leaves extracted, clocked, with reset released at the end of the 10 us supply ramp. On the earlier state machine it read 45.2 us at typical and 32.5 us at fast, and at slow vcm was still outside its 1% band 53 us after the ramp, which reads as the whole 60 us window (`signoff sim signoff/tidslope.toml startup --corner typ,slow,fast` on commit 15d024d). Idle was then the auto-zero configuration held, which ties the summing nodes to vcm and so hangs the 80 pF of Cint between vcm and the outputs. The CMFB does not run during reset, and at slow the output common mode sat near 0.29 V when reset let go. Every step that the CMFB then gave the outputs pushed vcm the same way through Cint, and vcm is the CMFB's own reference, so the two rang together with a period of about 25 us (vcm 0.24 V at 10.5 us, 0.67 V at 20 us, 0.51 V at 35 us, in a run of the same deck at slow that saved the integrator's nodes). The attempts are below. Start-up figures come from the startup deck at slow and residuals from the ratio bench's decks of the named samples, each run in ngspice with the state machine so changed unless a run is named.

| Attempt | Change | Start-up at slow | Auto-zero residual |
|---|---|---|---|
| 1 | Cint cleared for the first 16 or 24 of the 33 clocks after reset, idle as before | 22.0 and 20.3 us | not run |
| 2 | Idle holds Cint cleared, so the summing nodes meet vcm only in auto-zero | 6.88 us (7.25 and 7.32 us at typical and fast) | 58.25 uV worst of 40 (sample 6) |
| 3 | Cint cleared for 16 clocks after reset, then idle with the summing nodes on vcm through the input resistors alone | 8.46 us | 51.45 uV in sample 6 |
| 4 | As 3, with the summing nodes tied to vcm for the first two idle clocks (kept) | 10.40 us | 43.27 uV in sample 6, 43.56 uV worst of 40 (sample 10) |

In attempt 1 the tie at the end of the clear clocks stepped vcm by the CMFB's own offset at slow (the outputs settle 7.7 mV below vcm there), and that step rang the same way. Attempt 2 met the start-up rows (`signoff sim` on commit 32ce33b), but `signoff sim signoff/tidslope.toml ratio --corner typ` on the same commit read the residual 58.25 uV in sample 6 against the project's 50 uV. Until then the first conversion of that sample had started from the held auto-zero configuration, while vcm was still 14 mV from its final value, and it now auto-zeroed from Cint cleared like a back-to-back conversion. In the clear configuration the summing nodes take the outputs' levels, which at sample 6 are the OTA's 6 mV offset apart, and the auto-zero that starts from that step leaves more behind. The back-to-back conversion of sample 6 read the same in both designs (f2_sum -4.30 and -3.97 uV). In attempt 3 the summing nodes relax from that step through the 400 kOhm resistors, about 17 us with Cint and the auto-zero capacitor, so some 60% of it was left when the first start came 8.5 us later. Tying them to vcm for the first two idle clocks takes the step out. The summing nodes then rest on the resistors, where Cint loads vcm only through 200 kOhm, so vcm and the CMFB no longer ring. Samples 18, 13 and 16 of the ratio bench read 41.1, 42.4 and 41.2 uV under attempt 4, against 46.7, 45.5 and 39.3 uV under attempt 2 (each sample's deck from that run, with the state machine changed). The startup bench reads 9.07, 10.40 and 7.57 us at typical, slow and fast, each set by vcm (`signoff sim signoff/tidslope.toml startup --corner typ,slow,fast`), and the drift bench at slow reads 0 LSB where it read 1. The CI run of commit 11d2ee6 reads the same start-up figures and 43.56 uV worst of 40 (sample 10).

The bench reads each bias line through a copy of its diode. The p-channel copies' sources move with vdd at every clock edge, which gave a displacement current of 1.4% for a fraction of a nanosecond at typical, so each reading passes a 50 ns low-pass.

## Layout

**Output coupling in the capacitor array.** The first drawn array ran the outp and outn bottom-plate lanes side by side and coupled them by 120 fF, which took the differential loop margin at typical from 102.9 to 98.7 degrees. The lanes now run under their own side's summing lane, and the two outputs couple by 42 fF (99.6 degrees with the array extracted, the rest of the loss being the plates' 334 fF to ground).

**Gate track beside the output track.** The model's block runs at fast read a droop of the integrator at rest of 999 per second, proportional to v, where the OTA's own gain of 71 dB allows 18. A probe run at typical showed sump - sumn at 2.22 mV with v at 190.9 mV while gp - gn stayed at 13.9 uV, so the summing node followed the output through the auto-zero capacitor. The extracted intcap had 22.9 fF from gp to outn (and from gn to outp), because the gate track ran beside the out track for the whole width of the switch row. With the gate held still by the OTA, that coupling against the 2 pF auto-zero capacitor moves the summing node by v/87, which bends the transfer into an odd-symmetric S that a fit through -0.5, 0 and +0.5 V can't see. The model's INL read 2.12 LSB at fast against 1.5. The tracks now run out, sum, g, mid, so the gate track lies between two nodes that hold still. The coupling fell to 0.29 fF, the droop at fast to 67 per second and the model's INL there to 0.16 LSB (`signoff sim signoff/tidslope.toml model --corner fast`).

**Detector chatter from one asymmetric fringe.** One detector layout coupled o3 into d1p about 1.2 fF more than into d1n, and the detector chattered at the fine crossing. The gate contacts of d1n and d1p now face away from the drains, and every switching net keeps two tracks from d1n, d1p, o2, o3 and o4.

**Detector delay with the wiring.** The drawn detector adds 7 to 8 fF on d1n and d1p behind 178 kOhm and 2 to 3 fF on o2 to o4, so the coarse delay at slow rose from 15.3 ns on the schematic to 19.9 ns, against the project row's 20 ns. Tighter placements of the same devices read 20.5 ns at slow; the drawn cell is the one with the clear tracks above.

**Start-up pull-up left floating.** At w = 0.15 um the PCell's source and drain metal starts 20 nm above the active edge, so the rail stub that the row routine draws up to that edge never touched the bias's weak pull-up (xmps). The first `signoff run signoff/bias.toml --only drc,lvs` reported the vdd port short of one pmos source and drain, with M1.b and M1.d errors there. The bias script now adds a short Metal1 bridge on the rail strips of devices narrower than 0.3 um.

**Layout scripts that stopped still passed the build.** `sys.exit("...")` inside `klayout -zz -r` ends KLayout with status 0 and prints nothing, so a script that stopped on one of its own checks left no GDS while make went on, which is how the first build of the bias looked. Every layout script now raises an exception instead, which KLayout reports with status 1.

**Open start-up leg at fast.** With the bias's start-up leg opened (the planted fault), the core still starts at ff and 70 C from leakage, in 4.27 us extracted (5.26 us on the schematic), so the fault is caught at typical and slow, where the core stays off (60 us, the end of the run), and the fault's row is judged at slow (`signoff run signoff/bias.toml`).

**Divider slips found by DRC and LVS.** Three slips of the first divider layout, each found by `signoff run signoff/refdiv.toml --only drc` or `signoff extract signoff/refdiv.toml refdiv` while building: the pmos cascode units 0.6 um apart left 0.24 um between the PCells' pSD (pSD.b), so one pSD shape now covers each pmos group; the bias resistors' lines changed layer right under the mirror channel's lowest Metal3 track (Metal3 and Via2 spacing, Metal2 area), so the change now happens 1 um lower; and the tap row stopped short of the outermost dummies' gate contacts, which left their gates floating, so each mirror group now draws its rail metal over its whole length.

**Fingers as devices.** Magic writes every finger of a drawn transistor as a device of its own, so the drawn divider extracts as 696 devices against 158 in its schematic, and a converter run with it took more than twice as long as with the schematic divider (a ratio run at typical was still in its second solver setting after 10 minutes, against 266 s). The main configuration now simulates each drawn leaf from its own extraction with the fingers of each transistor merged into one device (`layout/fingers.py`, `make merged`), with the summed width, junction areas and perimeters and ng set to the finger count, as the schematics write them. signoff matches these netlists against the schematics and checks their capacitance. The converter's transistors fell from about 1,130 to about 300, and a ratio run at typical with the bias and the divider drawn took 204 s (`signoff sim signoff/tidslope.toml ratio --corner typ --samples 0`, err_pct 0.2312, az_residual_uv 2.91). Each finger of a layout has a mismatch draw of its own, and a merged device has one, as in the schematic.

## Benches

**CI time of the converter benches.** The CI run of commit 65b7f2f took 78 minutes, most of it in the ratio bench's 43 whole-converter runs. One ratio run at typical (`signoff sim signoff/tidslope.toml ratio --corner typ --samples 0`, integrator and detector extracted, with `rusage` after the run) took 517 s: 31,869 accepted and 7,984 rejected time points over 127 us, 154,882 iterations, and 455 s of the 516 s in loading the devices (factoring 35 s, solving 9 s). So the time goes into evaluating the models, not into the solver. The levers, tried in this order at typical on the same netlist:

| Lever | ngspice time | Time points | err_pct, az_residual_uv |
|---|---|---|---|
| none | 517 s | 39,853 | 0.2503, 4.11 |
| KLU (`.options klu`) | 489 s | 39,832 | 0.2503, 4.10 |
| supply up from the start, reset after four clocks, start two clocks after the 32 idle clocks, run stopped in the second done clock (88 us instead of 127) | 382 s | 28,565 | 0.2283, 2.35 |
| both | 367 s | 28,576 | 0.2282, 2.35 |
| both, reltol 2e-3 and trtol 3 first, as convert already had | 266 s | 21,007 | 0.2299, 2.44 |

The idle clocks are the state machine's own wait (WARMUP = 32), which the decks leave as the product has it, so the start only loses the 10 us supply ramp and the 8 spare clocks; the startup bench still judges the bias after a 10 us ramp. The stop is an ngspice breakpoint on a bench counter of done pulses, so a converter that never finishes still runs to tstop and fails its measurements. The last three rows changed the ratio by 0.02% and the residual by 2 uV, which is the start-up state of the first conversion. The convert deck got the same start, stop and solver: at typical it gave -626, -1 and 625 where it gave -626, 0 and 625 (0 V sits on the step at zero, so either code is right), 0.33 LSB from the line, 70 clocks and 83.7 uA, and at 4 MHz the same 0, -626 and 625 as before (`signoff sim signoff/tidslope.toml convert --corner typ`). Its first setting stopped once on a too-small timestep at 91.6 us, and the retry script finished it at the second. The drift deck stops at its second done too. In the CI run of commit 64cb51a the convert deck at slow stopped on a too-small timestep at every setting, twice during the idle clocks (11.7 and 19.5 us) and once at 81 us, so its start went back to the 10 us supply ramp, with the run still stopped in the last done clock. The ratio deck keeps the supply up from the start, which its 43 runs in each of two CI runs finished.

**The loop bench copied the integrator.** Its probes must sit at the OTA outputs, inside the integrator, so it carried a copy of the integrator's network that the drawn cells would never replace. The integrator is now wired from three leaves (ota, cmfb and intcap, the capacitor array with its switches), and the loop benches place the same leaves around their probes from one shared fixture.

**The loop bench's operating point at slow.** Gmin stepping failed in the loop bench because the detector sat exactly at its balance point, where its third stage has no defined level (without the detector it converged at once), and source stepping then met singular matrices on the divider's idle ladder nodes, so some operating points came from ngspice's transient fallback. Nodesets at the settled bias and more stepping made it worse, with up to six of the thirteen operating points in the fallback and a different gain (79.9 against 81.4 dB), which showed that a fallback point is not settled. The fix is a source in series with one gate's 1 GOhm dc path, which holds the outputs apart as near a zero crossing and decides the detector, and a 1 TOhm shunt on every node for the idle ladder. With 2 mV all thirteen operating points converged by gmin stepping at typical, slow and fast on the schematic, but with the drawn leaves extracted seven of them still fell back at slow. With 20 mV twelve of the thirteen converge at slow (loop gain 81.8 dB, margin 98.4 degrees, against 80.3 dB and 96.3 degrees read around fallback points). The point left was first taken to be an auto-zero configuration. The ngspice log shows instead that it was the first operating point after vdcx is moved, in the Integrate configuration, and that its fallback answer was not settled (outputs 14 mV apart instead of 20, common mode 180 mV low). That step is now a dc sweep of vdcx in 20 steps, each point starting from the last, and all thirteen operating points converge at typical, slow and fast with the leaves extracted. At slow the gain reads 81.7 dB and the margin 98.3 degrees (81.8 dB and 98.4 degrees around the fallback point), and the output common mode ends 0.65 mV from vcm instead of 12.7 mV.

**Missing inputs read as plausible figures.** The known-answer decks of the shared measurements showed that a missing vector left the previous one in place: a settling figure of 2.29 us came out of a missing signal, and a missing loop gain reused the last run's. Each measurement now clears its vectors first, so a missing input reads as the window (settling), 0 dB and 0 degrees (margin) or no figure (noise), and each of these fails its row. The known-answer decks of the loop sequence and of the detector's noise sequence found two more. An alter of a missing probe source only prints an error, and without the current probe the loop bench printed margins of 129 to 66 degrees, so the loop sequence now checks that every source it sets exists and reads 0 otherwise. In the noise sequence a detector that never crossed mid-rail left the balance point at vmid, where a working preamp behind a stuck output stage still read a passing noise; a miss now prints no offset and a noise of 1e9 uV.

**Block rows with undrawn cells.** The first integrator configuration judged its row on the loop bench, whose bias, canceller, divider and detector are not drawn there, and signoff failed the row ("has no layout yet; met on the schematic"). Each block configuration now has a bench of its own block: intloop runs the drawn integrator with its bias lines from bench diodes, and the detector's noise bench takes the bias block as its bias source, which is not a cell of that configuration.

**Detector noise with a lone bias diode.** With nb2 taken from a single diode fed by an ideal 1 uA, the drawn detector read 143.6 uV at slow and 70 C, against 75.8 uV with the bias block; a 2 pF capacitor on nb2 only brought it to 122 uV. The cause was not found. The detector's own configuration runs the noise bench with the bias block as its bias source.

## State machine and model

**Untimed glitch at the phase gates.** ph1 and ph2 are the clock gated by the falling-edge toggle, and OpenSTA infers no gating check at those gates. In the first routed run toggle could change only about 0.06 ns before the clock reached the gate at fast with the derate, a glitch on a CMFB phase that the flow did not see. flow/phase_gates.tcl now finds both gates after synthesis and puts a hold data check on their enables, which the flow sources before the clock tree so that its repair sees it, and the timing script sources again. The margins are now 0.30 ns at fast and 0.75 ns at slow, read off the timing reports of `signoff sim signoff/tidslope.toml flow --corner typ` runs made while building.

**Block runs that stopped or found no operating point.** The model's first leakage run read the summing-node ammeters from an operating point, which failed at slow with the planted fault in place, and started from a supply ramp it took 518 s. The model now takes the leakage as the integrator's drift at v = 0 from its two rests, which holds the leakage and everything else that moves v there. With the planted fault the ramp run at fast stopped once on a too-small timestep (`signoff sim signoff/tidslope.toml model --corner slow` and `--corner fast` on a patched copy, made while building). A block run that stops is run again with a 1 TOhm shunt on every node, then with that shunt and reltol 2e-4, and says so.

**Fine overflow without a flag.** With the detector held after the coarse flip, the earlier state machine ended the fine ramp at its 36-clock limit and latched 32 Nc - 36 with ovr low: the new stuck-detector cases of the logic testbench read, for example, code 476 with ovr 0 where 1023 with ovr 1 is expected, and one read -4 at +3.5 LSB (`python3 benches/logic.py` on the earlier RTL with the new testbench). ovr is now also set when the fine ramp ends without the flip back, and the code is clamped.

**Steering lines split by a detector flip at the edge.** With each steering line a flip-flop of its own that loaded the next state's decode on the rising edge, the detector reached zff and the six steering flip-flops through logic. Stress runs that shifted zff's sample against the steering flip-flops (Icarus, throwaway benches beside the testbench) gave errors of +-33 LSB while the counters still followed zff, so the counters and the sign were made to follow the steering flip-flops. A flip inside the spread of the seven flip-flops' own input paths could still split the lines from each other for one clock and move that conversion by up to 32 LSB. On the routed netlist the detector reached them through 0.93 to 1.50 ns at the slow Liberty corner, a window of about 0.57 ns at each of the two flips of a conversion, or about 2 conversions in 1000 at 2 MHz (OpenSTA on the flow's result, `report_checks -from zcd` to each flip-flop, throwaway script). The detector is now sampled by zff alone. The steering flip-flops load the decode of the settled registers on clk_steer, which is clk behind a delay line, so all six take the same sample. The flow counts the flip-flops that the detector reaches.

**Delay line in the top level's netlist.** The first delay line was fifteen of the kit's delay cells in the top level's netlist, between the clock buffer and a fifth input of d_cosim. Every convert run then stopped on a too-small timestep 0.6 ns into a clock edge (at 7.5 us of the supply ramp at typical, under all three solver settings). Three cells in the line stopped it too, and one buffer did not. Wire loads on the line's nodes, another solver method, no KLU, a buffer of its own for the line and a clock that started only once the supply was up all stopped at the same kind of edge. The line is now part of the state machine, where the flow builds it from the same cells and times it, and d_cosim runs it as the RTL's 5 ns delay.

**Clock tree against the delay line.** With the line fed from clk, the clock tree took it for part of the clock network. The flow first removed its buffers, and once they were kept it failed on trying to move their inputs (ODB-0370 at the clock tree). The line now takes clk from a pin of its own, clk_line, which the top level ties to clk, so it is a data path that the clock tree leaves alone. With fifteen cells it gave 3.65 ns at the fast Liberty corner against the 4 ns that the constraints give the steering flip-flops, so it has eighteen (4.18 to 4.72 ns at fast, 9.64 to 11.27 ns at slow).

## Rows met late: auto-zero residual, ratio and canceller drift

**Auto-zero residual.** The ratio bench's residual (the part of sump - sumn in the fine ramps that keeps its sign) reads 81 uV worst of 40 samples against the 50 uV budget. Three attempts were screened on the first four mismatch samples at typical (`signoff sim ... ratio --samples 4`), each against the same samples of the unchanged design (71.3, 0.2, 21.5 and 18.5 uV):

| Attempt | Change | Samples 1 to 4 (uV) |
|---|---|---|
| 1 | OTA input pair 16u/1u instead of 4u/1u, a quarter of its offset spread in area | 59.0, 0.7, 14.1, 22.2 |
| 2 | Auto-zero capacitors 4 pF instead of 2 pF, half the step of any charge left on the gates | 70.9, 2.1, 27.0, 11.4 |
| 3 | Gate-side switches 2u instead of 4u, half their charge | 69.7, 4.2, 22.3, 14.0 |

None moved the worst sample much, so the residual is neither the input pair's offset alone nor the charge of the gate switches, and none of the three was kept. The same first sample at a 1 MHz clock, which doubles every phase, read 10.4 uV instead of 71.3 uV, so the residual is what is left of a settling transient when the gates let go, not a static error. A screen with 40 pF on vcm instead of 10 pF (the summing nodes dump their charge into vcm when auto-zero starts) read 44.9 uV in the first sample, but the added capacitors have mismatch of their own and shift the draws of every device after them, so that sample is not the same draw and proves nothing; it was not kept. A run of that first sample that saved the auto-zero nodes (schematic, typical, second conversion) shows where the time goes. The OTA's offset there is 5.5 mV. After clear lets go, sump - sumn rings through +240, +185, +45, -37 and -24 uV at 0.1 us steps and is still 24 uV off when the gates open. In the same window vcm steps down by 4 mV at the clock edge inside auto-zero, when the CMFB's refresh capacitors take their charge from it, and it recovers only with the divider's 1.8 us. With the summing nodes tied to that vcm, the common-mode step reaches the differential loop through the mismatch. When the summing-node switches open at the end of auto-zero, their charge moves the gates apart by another 1 mV. The three attempts recorded under the ratio row below (CMFB phases stopped through auto-zero, a shorter clear, 40 pF on vcm) act on those two causes. They lowered the residual of the middle samples, but the worst samples kept 100 to 150 uV, so the row stays listed with its figure.

**Ratio under mismatch with the core extracted.** On the schematic the worst of 40 samples read 1.18%; with the drawn leaves extracted, sample 28 reads 1.62% against the specification's 1.5% (other draws, since the extracted netlist has other devices). The ratio error of each conversion splits into a part common to both polarities, which is the ladder's own mismatch, and a part of opposite sign in the two polarities, which follows the summing-node offset left by auto-zero (about 6% per mV by the design review's DR-1). In the run of sample 28 under attempt 2 below, the fine ramp after idle read 62 uV and -0.21%, and the fine ramp of the back-to-back conversion 213 uV and 1.68%.

Three attempts were screened with `signoff sim` on mismatch samples 1 to 10 at typical, with the ratio bench run through its retry script, against the same samples of the unchanged design (worst 0.96% and 106.9 uV, both in sample 10). Samples 20 and 28 were run alone with signoff's header for those seeds, since the draws depend only on the seed while the netlist is unchanged.

| Attempt | Change | Samples 1 to 10, worst | Samples 20 and 28 |
|---|---|---|---|
| 1 | CMFB phases stopped from the clear clock to the first Integrate clock, so that the refresh no longer kicks vcm inside auto-zero | 0.87%, samples 1 to 6 only; the residual of sample 4 rose from 4 to 40 uV | not run |
| 2 | As 1, and Cint cleared in the high half of the clear clock only, which gives auto-zero half a clock more | 0.89% and 103.9 uV (sample 10) | 1.11% and 1.68% (137.7 uV) |
| 3 | As 2, with 30 pF more on vcm (40 pF in all), which cuts the dip of vcm when auto-zero starts | 0.93% in sample 10 (136.1 uV) | 1.11% and 1.68% (148.8 uV) |

The shorter clear alone read 0.91% worst of samples 1 to 10. Each change helped the middle of the spread, and none moved the worst sample, whose large offset sits in the back-to-back conversion and does not answer to more settling time or a stiffer vcm. None was kept. A fourth change, letting the input resistors' far ends float outside Integrate instead of holding them at vcm, would remove the path through which the offset becomes current, but it raised the leakage into each summing node at fast from 17 to 44.7 pA against the project's 30 pA, so it was not screened on the ratio. The cause of the back-to-back conversion's offset is not found, and the row stays listed with 1.62%.

**Ratio and residual after the gate-track fix.** Both open rows above answered to the fix that the model's block runs led to (Layout, gate track beside the output track), so the summing node following the output by v/87 was the main cause of both. With the gate track moved, sample 28 alone read 0.28% and 14.8 uV (run through the retry script with signoff's header for seed 28), and `signoff sim signoff/tidslope.toml ratio --corner typ --samples 40` read 1.08% worst (sample 32), which meets the specification's 1.5% in every sample. The residual read 58.7 uV worst (sample 31) and 52.8 uV in sample 32, with the other 38 samples under 48 uV, so the residual row stays listed with 58.7 uV.

**CMFB phase at the gate opening.** The gate-side auto-zero switches open on a falling edge, which ends a high half of the clock, so a CMFB refresh or share always ended exactly as the gates let go. A probe run of mismatch sample 26 (ratio bench, extracted core, typical) showed the share in the last auto-zero clock pulling vcm down by 16.5 mV after idle and by 6.5 mV back to back, and moving gp - gn by -109 and -150 uV. The gates stored -3687 and -3663 uV against the -3593 uV that the fine ramps needed, which is the whole 81.8 uV residual. Before the share both stored values had settled within 4 uV of it, and the 9 mV dip of vcm when clear lets go had settled out by the middle of auto-zero. Neither CMFB phase now runs in the last auto-zero clock. Sample 26 reads 16.1 uV, and 40 samples read 39.7 uV worst (sample 19) and a ratio of 0.83% worst (sample 10), against 81.8 uV and 1.09% before (`signoff sim signoff/tidslope.toml ratio --corner typ`, with the earlier canceller). With the present canceller drawn, whose devices give every sample a new draw, the `make signoff` run of commit 3fdd89f reads 45.6 uV worst (sample 6) and 0.72% (sample 12). Three attempts were screened on samples 26, 28, 3, 31, 32 and 1 (residual in uV):

| Attempt | Change | 26 | 28 | 3 | 31 | 32 | 1 |
|---|---|---|---|---|---|---|---|
| none | the design before | 81.8 | 62.9 | 52.3 | 4.6 | 29.1 | 16.9 |
| 1 | AZ_CLOCKS 3 with FINE_MAX 35, one more auto-zero clock in the same 104 | 67.0 | 31.1 | 28.7 | 11.5 | 16.3 | 3.1 |
| 2 | ph1 held low in the auto-zero clocks after Done | 69.0 | 63.0 | 45.3 | 5.7 | 25.3 | 12.4 |
| 3 | neither CMFB phase in the last auto-zero clock (kept) | 16.1 | 3.8 | 2.3 | 15.7 | 4.0 | 19.5 |

The extra clock of attempt 1 does not move the gate opening away from a CMFB phase, and with FINE_MAX at 35 the fine range no longer covers the rows' delay bounds at the 4 MHz clock (35.3 clocks with td_c of 20 ns, td_f of 60 ns and a ratio 1.5% low), which the design review sized it for. Attempt 2 changed only the back-to-back conversion, because the share in the last auto-zero clock still kicked the common mode.

**Canceller drift under mismatch.** The summing-node common-mode drift read 1.4 mV without mismatch but 7.99 mV worst of 10 samples, against 3 mV. The drift is the canceller amplifier's error times 1.5 (drv against x) across the 400 kOhm pair. Three attempts on a larger or longer amplifier, on the same 10 samples at typical:

| Attempt | Change | Worst of 10 (mV) | Margin at typ (deg) |
|---|---|---|---|
| 1 | Mirror 2u/8u instead of 2u/2u, second stage to match | 7.77 | 45.4 |
| 2 | As 1, with the input pair 16u/2u | 6.90 | 41.0 |
| 3 | Input pair 32u/4u, Miller capacitor 2.4 pF instead of 1.2 pF | 5.70 | 65.5 |

The third was kept. A pair with eight times the area cut the first stage's offset spread by nearly three, but the worst drift fell by only a third. A fourth change, with the sense and feedback resistors twice as wide, read 4.82 mV worst against 5.03 mV with the drawn leaves extracted, and was not kept.

An amplifier that stores its offset was tried next (Detector, input resistors and canceller). Two attempts at that, with the cmloop bench driving int through two Integrate windows (`signoff sim signoff/tidslope.toml cmloop --corner typ --samples 10`, and the three corners without mismatch):

| Attempt | Change | Worst of 10 | Drift typ, slow, fast | Margin typ, slow, fast | Leakage at fast |
|---|---|---|---|---|---|
| 1 | Nulling pair, 1 pF storage, the matched pair simply cut off at rest, rhigh network, Miller capacitor 1.2 pF | 3.72 mV (sample 7) | 2.17, 2.03, 3.09 mV | 45.2, 45.7, 46.7 deg | 17.04 pA |
| 2 | rppd sense and feedback network, 400 kOhm load during the rest, 0.5 pF storage, phases delayed behind 50 kOhm | 1.04 mV (sample 3) | 0.77, 0.77, 1.31 mV | 53.2, 57.6, 49.1 deg | 17.04 pA |

The second met the row: 0.947 mV worst of 10 on the schematic (`signoff sim signoff/tidslope.toml cmloop leakage --corner typ,slow,fast --samples 10`), and 0.97 mV with the drawn canceller extracted. It was drawn (DRC and LVS clean, 108.1 x 242.8 um) and went into the main configuration, where the CI run of commit bad5d4e failed two rows at slow that the earlier canceller meets. The drifted-start conversion read 588 against 574, 14 LSB against the project's 1 LSB, with the canceller's schematic as well as drawn, and with the earlier state machine too (`signoff sim signoff/tidslope.toml drift --corner slow` on copies of that commit), while the earlier canceller read 0 LSB. The loop bench found no operating point at slow with the drawn canceller, because with int high its storage nodes have no dc path there. The cause of the drifted start is not found, so the offset-storing design was not kept, and the row stays listed with 4.88 mV worst of 10 (sample 9) on the earlier design with the bias and the divider drawn. Its schematic, layout script and benches were committed on a work branch (work/cmcancel, commits f7f6082 and eaf2ef7). The cause was found later (Detector, input resistors and canceller, drifted start with the offset stored): the two input pairs shared one tail. With a tail for each pair the offset-storing canceller is the one now drawn, and the row reads 1.24 mV worst of 10 (sample 2) with the canceller drawn, in `signoff sim signoff/tidslope.toml cmloop --corner typ --samples 10` and again in the `make signoff` run of commit 3fdd89f.
