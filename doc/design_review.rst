Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan (R1 to
R7), the first whole circuit was reviewed from its netlists and waveforms (R8 to R11), and the revised plan
once more (Q1 to Q5). The plan beyond the specification was reviewed last (S1 to S9), and the energy
rows S1, S2, S7 and S8 are in the table. The energy work's second round was reviewed before the low-energy
amplifier landed, and its rows T1 to T7 are in the table. Each finding came with a failing case. The last column names the bench or test that
covers the finding in this project.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - All four tails fire together at sae. Each sense node carries two amplifier gates, the joined C_H and C_L
       carry eight, so the reference is kicked twice as far as the data. A '1' loses 20 to 53 mV, and at ss_cold
       with K = 1 the search lands on K = 3, where V_CS reaches the NMOS pass limit.
     - serious
     - Four identical NMOS isolation devices in each rom_sa open one gate delay before the tail turns on, so
       every kick lands on the amplifier's own gate nodes and equally on both sides.
     - share bench, kick_mv at every corner; offset bench with the inputs on C_U and a 2·C_U reference shared
       by four copies; read bench, cal_k at every corner
   * - R2
     - In a word such as 0x8 the three '0' amplifiers resolve first and pull charge onto the shared reference
       while the '1' amplifier still decides. Reserved words 0x0 and 0xF never mix decisions, so the search
       passes and user words fail.
     - serious
     - Isolation as in R1. The reserved rows hold 0x5 and 0xA, so every search read mixes decisions.
       code/rom.hex holds the one-hot and one-cold words in every column group of rows 0 and 13.
     - read bench over all 64 words at every corner; scripts/rom_array.py refuses a code without those words
   * - R3
     - A retain read that fires sae lifts the '1' sense node by 130 to 175 mV, which hides two to three times
       the allowed leakage.
     - serious
     - The retain read holds sae low and takes kept_pct at the end of eval against its start. The share
       bench samples V_CS and V_REF before sae.
     - retain bench at ff_hot; share bench
   * - R4
     - rom_cal registered the address every cycle and was then clock-gated, which froze the address, or it
       ran free and spent 10 to 14 uW that power_uw cannot see.
     - serious
     - The address latches are transistors inside rom_core, transparent while pchg is high. rom_cal only
       muxes the address, and its search state and K are clock-gated after cal_done.
     - read bench reads all 64 words after calibration and power_uw at tt counts the latches; the logic
       bench checks that a[5:0] follows addr after cal_done
   * - R5
     - The V_CS budget did not close at ss_cold: bus wire and switch terminals, the dummies' different swing,
       extra amplifier gates on C_H and neighbouring joined dummies summed to -11 to -20%.
     - serious
     - The bus is never discharged and rom_cal spends a settling read after every change of K. Units are
       matched as effective capacitance by replica loads and a trim capacitor on each dummy. Joined dummies
       are never neighbours up to K = 4.
     - units bench (charge over each unit's own swing); share bench, vcs_error_pct at every corner
   * - R6
     - C_L's discharge opened at the end of pchg and C_L then floated beside a falling dummy, so V_REF moved
       -28 mV at ff_hot.
     - moderate
     - C_L's discharge stays on until eval. C_H and C_L carry the same switches and loads.
     - share bench, vref_error_mv over every word at every corner
   * - R7
     - The stretch row counts the periphery in both reads, which gives about 90% at 16 rows, and a reference
       read precharged through the NMOS mux reaches only VDD - Vtn.
     - moderate
     - The expected ratio is stated. vpre carries the precharge current alone, so bitline_ratio_pct is
       printed beside ratio_pct. The reference read is the fs_test mode of rom_core.
     - energy bench at tt, with bitline_expected_pct from the measured V_CS printed beside it

   * - R8
     - scripts/rom_array.py refused a real boot code, a seven-instruction RV32I start-up stub, because it
       lacked the test patterns, and the retain and energy benches named fixed words.
     - serious
     - The writer accepts any 64-word code whose rows 14 and 15 hold 0x5 and 0xA and refuses only a malformed
       one. One CODE variable drives the netlist, the layout, the co-simulation builds and the figures
       scripts. The retain and array benches take the '1' whose column holds the most '0' cells, and the
       energy bench the word with the most '0' bits.
     - tests/test_rom_array.py with tests/cases/no_patterns.hex (lacks every pattern) and the boot stub;
       ``read`` at ss_cold and ff_hot with tests/cases/boot_stub.hex, below
   * - R9
     - The MIM trim on every dummy did not track the junction and gate capacitance of the units, so V_CS
       moved from -7% to +5% at the passives-against-transistors corners.
     - serious
     - The cause is removed. The dummies' amplifier-input copies have their gates precharged to vpre, so
       they give charge over the whole swing, and the trim shrinks to a tenth of a dummy (doc/failures.rst).
     - ``units`` and ``share`` at ss_passive_bcs and ff_passive_wcs on the extracted array, below
   * - R10
     - The charge-sharing read costs more than the full-swing read of the same macro (stretch row 104%).
     - moderate
     - The stretch row stays printed. The energy bench gives each block its own supply ammeter and prints
       the read energy by block in both modes, and the datasheet shows where the energy goes. Cutting the
       amplifier and phase-line energy is the first work on the macro.
     - ``energy`` at tt prints ratio_pct, bitline_ratio_pct and the energy of six blocks in both modes, held to
       the supplies' total within 1%; doc/datasheet.rst, "Power and energy"
   * - R11
     - The share and mismatch decks ran to 1.0 us while their reads ended near 0.75 us, and CI took 57
       minutes on 8 cores.
     - moderate
     - A bench timer in benches/cal_cosim.inc counts read periods after cal_done, and each deck stops when
       its reads are done. The planted circuit fault runs on the decode bench (Q4).
     - .ci/run prints the time of each configuration; README, "Run time"
   * - Q1
     - At ss_cold an NMOS share switch passes at most about 0.4 V, while the ideal V_CS is 0.48 V at K = 4
       and 0.63 V at K = 7, so a model of linear capacitors misses the transistors by 20 to 58%.
     - serious
     - The model bench measures each unit's charge against voltage from 0 V to VDD, the switches' channel
       charge and their pass level at each K, all at the corner that it predicts, and solves the share as
       charge conservation that stops at the pass level.
     - row model_vcs at every corner (5.3% worst at ss_cold, where the core clips at 0.43 V); the planted
       dummy fault tests/faults/dummy_joins_early.patch, caught by model_vcs
   * - Q2
     - Benches tied to a column with fifteen '0' cells, and a sign-off path tied to code/rom.hex in four
       places, could not sign off a real code.
     - serious
     - As R8. Only the test of code/rom.hex requires a column with fifteen '0' cells. The array and retain
       benches print the count that they found.
     - tests/test_rom_array.py; retain and array benches print zeros
   * - Q3
     - A model run without samples loads no mismatch models, so it cannot measure the offset sigma at each
       corner, and KLU in the shared options stops .noise.
     - moderate
     - ``make sa-records`` runs the offset bench with 100 fixed-seed samples at each of the five corners and
       the sa_noise bench, and writes model/records/sa_corners.csv, which the read-fail record reads through
       model/records.py. The noise deck selects the sparse solver in its own options line, so the transient
       benches keep KLU.
     - tests/test_records.py; ``make sa-records``, below
   * - Q4
     - The crossed column groups were thought to be caught only by the 64-word read, and CI was near 58
       minutes.
     - moderate
     - Faults stay on the shortest bench that can catch them, the crossing corners stay outside CI, and the
       README keeps the CPU minutes of each bench. The decode bench checks every column select line in every
       group and found the crossed groups (decode_errors = 18 at tt with the patch applied, 0 without), so
       the fault moved from the 15-minute read to a decode row, column_decode, of about one CPU minute.
     - row column_decode at every corner; README, "Run time"
   * - Q5
     - Dropping the dummies' MIM trim leaves each dummy about 25% short, because its amplifier-input copies
       give charge only below VDD - Vtn.
     - moderate
     - As R9: the copies' gates are precharged, so the cause is gone and a small trim is left.
     - ``units`` at tt on the extracted array with the copy gates precharged: 24.3 fF against 27.3 fF
       without any trim (amplifier inputs of 0.8 um), 30.9 fF against 31.7 fF with the 1.25 um trim (inputs
       of 1.6 um)
   * - S1
     - The phase lines were budgeted at 70 fJ, but the six lines that switch every read carry 39 fF of
       estimated wire (56 fJ at 1.2 V), and p_pchgb alone drove 7.2 um of fill and copy-gate precharge gates.
     - serious
     - Phase budget of 130 fJ from a table of gate width and wire length by net, with the copy-gate
       precharge, the 0.6 um share switches and every estimated wire kept. The cuts are listed under
       "Read energy" below.
     - the energy split by net at tt (scratch run), the energy bench at every corner, ``share`` at the
       passives crossings in ``make crossings``
   * - S2
     - Taking capacitance off the units would mean smaller amplifier inputs again, and CI judges the offset
       at tt alone, so a 12 mV miss at ff_hot could pass unseen.
     - serious
     - The amplifier inputs, their isolation devices, gate capacitors and stubs are kept exactly. Every
       amplifier change was checked with 100 offset samples at ff_hot and at ff_passive_wcs as well as at
       tt.
     - ``offset`` with 100 samples at tt, ff_hot and ff_passive_wcs; ``make sa-records``
   * - S4
     - Every estimated wire between blocks sat in rom_share. Drawn one block at a time, those nets lose their
       capacitance, and a 3 fF sense-node route against a 29 fF unit moves V_CS by 7.4% at K = 2.
     - serious
     - The block schematics hold devices only. spice/rom_wires.spice holds the nets between blocks at the
       floorplan's lengths, the sense-node routes at the length of the dummies' drawn route copy, and every
       row of signoff/rom.toml simulates the three drawn blocks extracted with it.
     - ``units`` at every corner before and after drawing, ``share`` at the passives crossings
       ("Drawn read path" below)
   * - S5
     - Offset sigma is the same for any LVS-clean amplifier, so a gate-net asymmetry that moves the mean
       passes the sigma row, and V_CS at K = 2 joins only dummies 0 and 2.
     - serious
     - benches/sa_offset.sp bisects all four drawn amplifiers in each sample. signoff/rom_sa.toml holds
       each one's mean over the 100 samples and its offset without mismatch to 5 mV, and
       signoff/rom_dummy.toml holds V_CS at every K from 1 to 7 at ff_hot.
     - signoff/rom_sa.toml (sa_mean_amp0 to 3, sa_systematic), signoff/rom_dummy.toml
       (vcs_error_every_k), the planted layout fault
   * - S6
     - The drawn rows, their DRC and LVS, and a one-clock read at five corners add about 135 CPU minutes to
       a CI that already took 50 minutes.
     - moderate
     - The drawn rows run on block benches of a few CPU minutes (four decisions in each offset sample, one
       transient for K = 1 to 7), and the README's table books their CPU minutes.
     - ``.ci/run`` prints each configuration's time; README, "Run time"
   * - S7
     - The energy budget covers rom_core on word 0x0, while a user sees the macro with rom_cal and a read
       of any word.
     - moderate
     - rom_core's figures are labelled as rom_core's, and the datasheet gives rom_cal's power after
       cal_done on its own line.
     - datasheet, "Power and energy"
   * - S8
     - A discharge limited to the selected group leaves stale charge on the other bitlines, which kicks a
       selected neighbour by up to 36 mV.
     - moderate
     - The discharge was not limited to the selected group. All sixteen bitlines are emptied every read,
       so no bitline carries charge from an earlier read and the case does not arise.
     - not needed while every bitline is discharged each read
   * - T1
     - The low-energy amplifier stopped the read bench with "timestep too small" inside its decision, and a
       replay of one amplifier on a block deck never stopped, so a cure found there proves nothing.
     - serious
     - The stops were reproduced on the macro's own read deck at ff_hot and tt and taken apart on scratch
       copies of it (doc/failures.rst). No circuit cause was found, and the dout bridges, Newton's iteration
       limit and the truncation tolerance were ruled out. The decks in which the amplifiers decide cap the
       step at 100 ps.
     - ``read`` at every corner and 30 mismatch samples in CI; the ff_hot and tt reads that had stopped run
       to their end
   * - T2
     - Inner nodes joined instead of grounded sit near abs(Vtp) in reset, so the input gates take charge
       that the stubs and the dummies' copies do not.
     - serious
     - The inner nodes and the latch outputs are cleared to VSS in reset, as the copies are biased.
     - ``units`` and ``share`` at five corners, ``make crossings``
   * - T3
     - The 380 fJ budget closed only on paper: with the fixed loads (39 fF of phase wire, p_eval's gates,
       the latch clocks, the share switches, dis on all 23 gates, the pin inverters) the phase lines' floor
       is 140 to 155 fJ, and the wordline's previous-row fix costs 12 fJ.
     - serious
     - A per-net table of the phase lines and the wordline path, then drivers sized for what they drive in
       three recorded attempts ("Phase lines and wordline to their floor"): 378.4 fJ, phases 144.9 fJ,
       wordline path 41.8 fJ. The selected-group discharge was not needed for the row, and its saving is
       below the power target's gap.
     - ``energy`` at tt in CI and at five corners by hand; the supply_power goal in CI
   * - T4
     - A solver setting judged by "figures unchanged within a few tenths of a percent" can reject a more
       accurate run or hide a circuit fault.
     - serious
     - Circuit causes were checked first, and the cap was compared in each row's unit at its bench's
       resolution, with margins read from the capped run.
     - the before-and-after table in doc/failures.rst
   * - T5
     - doc/energy_by_block.png plotted the baseline beside a table of the landed design, and
       doc/read_waveform.png predated the shared eval footer.
     - moderate
     - Both are redrawn by ``make records plots`` from this revision, with the run named in the caption.
     - ``make plots`` after the last change
   * - T6
     - The weak tails slow the decision at ss_cold, and dout must settle before the clk edge at which
       rom_cal samples it, 0.5 ns before the next pchg.
     - moderate
     - The read bench prints sample_margin_ns, from dout at 90% or 10% to that clk edge, worst over the
       64 words.
     - ``read`` at every corner in CI, and at ss_hot (ss, 1.08 V, 105 C) by hand
   * - T7
     - A mismatch sample took 7.3 CPU minutes against a 10-minute time-out, and a loaded machine timed out 8
       of 30.
     - moderate
     - Time-outs are about 2.5 times the measured CPU minutes: mismatch 20, share 18, retain 13, read 45.
       A time-out gates no figure, so no row is eased.
     - the clean-clone ``.ci/run``

Read energy
-----------

The first energy bench at tt read 560.5 fJ for rom_core's charge-sharing read and 547.5 fJ for the
full-swing read (102.4%). A scratch copy of the energy bench with a 0 V ammeter on the supply of each
device group split the periphery further. The table gives the baseline by net, with the gate width that
each net switches and its estimated wire, in fJ a read at tt.

.. list-table:: Baseline energy by net, tt, word 0x0, K = 2 (scratch split of the energy bench)
   :header-rows: 1
   :widths: 18 42 14 13 13

   * - Net or group
     - Gates switched
     - Wire
     - Charge-sharing (fJ)
     - Full-swing (fJ)
   * - p_eval
     - 16 NAND3 eval inputs of 0.6 um N and 0.6 um P, join switch 0.6 um (19.8 um)
     - 30 um, 6 fF
     - 51.4
     - 52.0
   * - dis
     - 23 NMOS of 0.3 um (6.9 um), NAND2 and inverter
     - 40 um, 8 fF
     - 38.1
     - 0.0
   * - p_cs
     - 5 share switches of 0.6 um, the dummies' cs_n inverter (3.9 um), NAND2 and inverter
     - 40 um, 8 fF
     - 28.8
     - 0.0
   * - p_pchg
     - 6 latch pass devices, 6 keeper clocks, 2 local inverters, the p_pchgb inverter (5.1 um)
     - 40 um, 8 fF
     - 26.9
     - 26.9
   * - p_pchgb
     - 8 fill PMOS of 0.3 um and 32 copy-gate precharge PMOS of 0.15 um (7.2 um)
     - 15 um, 3 fF
     - 20.6
     - 19.9
   * - p_sae
     - 4 track inverters (3.0 um)
     - 30 um, 6 fF
     - 20.6
     - 20.6
   * - pre_n
     - 5 precharge PMOS of 0.3 um (1.5 um)
     - 20 um, 4 fF
     - 0.0
     - 11.1
   * - pin inverters
     - eval 11.6, sae 6.7, pchg 5.8, cs 1.3 fJ
     - none
     - 25.4
     - 25.5
   * - dummies' cs_n
     - 8 NOR inputs (6.0 um)
     - none
     - 14.8
     - 0.0
   * - dummies' share gates
     - K = 2 switch gates of 0.6 um and their NOR outputs
     - none
     - 9.1
     - 0.0
   * - amplifier track (4)
     - each 6 isolation devices of 0.15 um, 4 clear devices of 0.2 um, one inverter (2.45 um)
     - none
     - 33.8
     - 33.2
   * - amplifier delayed and reset (4)
     - each the reset inverter (1.3 um) and the tail PMOS (0.9 um)
     - none
     - 37.8
     - 38.3
   * - amplifier tail, inputs and latch (4)
     - tail node, inner nodes and latch outputs: latch PMOS 1.6/0.2 um, NMOS 1.0/0.3 um, output inverters
     - none
     - 136.2
     - 128.1
   * - amplifier output inverters (4)
     - SR latch inputs (0.7 um)
     - none
     - 10.0
     - 10.0
   * - wordline path
     - drivers 22.1, NAND outputs 13.9, address latches 4.1 fJ
     - wordline
     - 40.1
     - 39.5
   * - bitlines (vpre)
     - K dummies refilled, or the '0' sense nodes in the full-swing read
     - array
     - 65.1
     - 142.6

The periphery was cut in three steps, each measured with ``signoff sim signoff/rom.toml energy --corner tt``
on the extracted array. Each step kept the fixed loads of S1 and S2: the amplifier inputs, their isolation
devices, gate capacitors and stubs, the 0.6 um share switches, the copy-gate precharge and every estimated
wire.

#. Phase lines. The sixteen row gates share one eval footer, so p_eval drives 6.8 um of gate in place of
   19.8 um, and the eval input inverter and the p_eval driver shrink. dis and p_cs are single NOR stages
   from pchg_n and cs_n, with the static full-swing device at the supply end. The p_pchg and p_sae drivers
   are sized for their loads. The first cut of the footer left the previous wordline at 0.55 V at ss_cold
   (decode bench, 17 errors), and the 1.0 um footer pull-up and 0.3 um row pull-ups that fixed it cost
   about 12 fJ in the wordline path.
#. Dummies. Each joinable dummy takes p_cs and p_pchgb through a minimum transmission gate under its static
   enable, so only the K joined dummies switch. An unjoined dummy holds its switch off and its precharge on,
   so it is full when the search first joins it. The dummies' cs_n inverter and NOR gates are gone.
#. Amplifiers, on a scratch merge. rom_sa held the four amplifiers and one sae timing chain. The track and reset lines are
   gated against each other, so that the tails are off before the clear devices turn on. Each tail was a
   weak 0.15/0.25 um PMOS, the latch devices 0.4/0.2 um PMOS and 0.3/0.3 um NMOS, the clear devices
   minimum, and one device joined the inner nodes instead of grounding them. The weak tail gives the
   inputs more time to integrate, so the offset fell while the decision at ss_cold grew from 1.4 to 2.4 ns.
#. Amplifiers, landed. The same sizes with the inner nodes cleared to VSS (T2), latch output inverters of
   0.15/0.3 um, and 4 fF of estimated wire (20 um) on each of the chain's track and reset lines. Every
   transient deck in which the amplifiers decide caps the step at 100 ps (T1, doc/failures.rst).

.. list-table:: Energy by block after each step, tt, fJ a read (charge-sharing / full-swing)
   :header-rows: 1
   :widths: 16 11 11 11 11 12 12 16

   * - Block
     - Baseline
     - 1. Phase lines
     - 2. Dummies
     - 3. Amplifiers (not kept)
     - 4. Amplifiers (landed)
     - 5. Phase lines and wordline
     - Budget (charge-sharing)
   * - Amplifiers
     - 218.9 / 208.3
     - 218.4 / 206.9
     - 218.5 / 206.9
     - 119.5 / 120.5
     - 123.3 / 122.4
     - 122.8 / 120.7
     - 130
   * - Phase buffers and switch gates
     - 211.9 / 156.0
     - 175.3 / 127.8
     - 173.0 / 121.1
     - 165.2 / 113.4
     - 167.1 / 115.4
     - 144.9 / 96.3
     - 130
   * - Dummies
     - 23.3 / 0.1
     - 23.1 / 0.0
     - -0.7 / 0.0
     - -0.6 / 0.1
     - -0.1 / 0.0
     - 0.7 / 0.0
     - 15
   * - Wordline path
     - 38.5 / 37.9
     - 47.4 / 47.5
     - 47.4 / 47.6
     - 47.4 / 47.6
     - 47.4 / 47.7
     - 41.8 / 41.6
     - 35
   * - Column path
     - 2.8 / 2.7
     - 2.8 / 2.8
     - 2.8 / 2.9
     - 2.8 / 2.9
     - 2.8 / 3.1
     - 3.0 / 3.0
     - 3
   * - Bitlines (vpre)
     - 65.1 / 142.6
     - 66.0 / 142.4
     - 64.8 / 142.9
     - 66.3 / 140.4
     - 67.1 / 143.5
     - 65.3 / 145.0
     - 65
   * - Total, rom_core
     - 560.5 / 547.5
     - 532.9 / 527.4
     - 505.7 / 521.4
     - 400.6 / 424.9
     - 407.7 / 431.9
     - 378.4 / 406.6
     - 400
   * - Ratio (stretch row)
     - 102.4%
     - 101.1%
     - 97.0%
     - 94.3%
     - 93.1%
     - 94.4%
     -

A dummy whose share gate is held low draws a little charge back through its gate as the bus moves, so the
dummies' figure is slightly negative. Steps 1, 2, 4 and 5 are in the macro. Step 4's column comes from
``signoff sim signoff/rom.toml energy --corner tt`` on the extracted array at the revision that landed the
amplifier: rom_core's read took 407.7 fJ at tt, over the read_energy row's 0.40 pJ. Step 5 (the section
below) sized the phase drivers and the wordline path for their loads, and its column comes from the same
bench on this revision: 378.4 fJ, so the row is met.

The amplifiers read 123.3 fJ against their budget of 120 fJ. A scratch deck of rom_sa alone at tt (sae from a
kit buffer, ideal inputs at 0 V and a 0.17 V reference, every amplifier reading '0') splits them by supply
as below. It reads 105.5 fJ in all, less than the energy bench, because its inputs are ideal sources.

.. list-table:: rom_sa by supply, tt, scratch deck of the block alone
   :header-rows: 1
   :widths: 50 20

   * - Devices on the supply
     - fJ a read
   * - tails, inputs and latches (four)
     - 50.0
   * - sae chain: track and reset with their 4 fF wires, the isolation and clear gates, four tail gates
     - 39.0
   * - gate capacitors of the isolated inputs
     - 9.2
   * - latch output inverters, SR latches and output buffers (four)
     - 7.2

The two chain wires alone take 11.8 fJ of the chain's share (the same deck with them removed). Shrinking
the latch output inverters from 0.3/0.45 um to 0.15/0.3 um took 4 fJ from the block. Smaller SR latch
and chain pull-ups would take about 2 fJ more, and were not made.

The first cut of step 3 met the offset rows with margin but stopped the read bench with "timestep too
small" in the decision window. Its cause and the 100 ps step cap are in doc/failures.rst.

The stretch row stays out of reach at 16 rows. Its ratio is (P_cs + B_cs) / (P_fs + B_fs), with P the
periphery and B the bitlines. The charge-sharing read still switches p_cs, dis and the joined dummies'
gates, which the full-swing read does not, and the full-swing read switches only pre_n in their place, so
P_cs is about 50 fJ above P_fs. With B_cs near 66 fJ and B_fs near 140 fJ, a ratio of 50% would need
P_cs + 66 below (P_fs + 140) / 2, that is P_fs under about -90 fJ, and no periphery can meet that. Even with
P_cs equal to P_fs, the row needs P_fs under about 8 fJ, less than one amplifier's clocked nodes. The
technique pays where the bitlines carry more cells, as in the 64-row version, whose bitline energy is
about four times larger while the periphery stays nearly the same.

Phase lines and wordline to their floor (T3)
--------------------------------------------

The landed amplifier left rom_core at 407.7 fJ at tt, over the read_energy row's 0.40 pJ, and the read bench
at 22.9 uW against a 20 uW target. A scratch copy of the energy deck (benches/energy.sp with rom_share's and
rom_wldrv's PMOS sources on their own 0 V ammeters, not committed) split the phase lines and the wordline
path by net. A line's energy is what its driver draws from VDD in a read; the wire column is the estimated
wire at 0.2 fF/um, which stays, times VDD squared.

.. list-table:: Phase lines and wordline path by net, tt, fJ a read (scratch per-net copy of the energy deck, extracted array)
   :header-rows: 1
   :widths: 14 32 11 11 11 11

   * - Net
     - Load now (gate, wire)
     - Landed
     - Attempt 1
     - Now
     - Of which wire
   * - pchg_n
     - p_pchg and dis drivers, 1.25 um (2.4 um landed)
     - 8.4
     - 7.5
     - 5.0
     - 0
   * - cs_n
     - p_cs driver, 1.0 um (1.5)
     - 5.8
     - 5.0
     - 4.5
     - 0
   * - eval_n
     - p_eval driver and C_L's discharge gate, 1.2 um (1.8)
     - 6.6
     - 5.7
     - 4.8
     - 0
   * - sae_n
     - p_sae driver, 0.45 um (1.2)
     - 5.0
     - 3.2
     - 2.7
     - 0
   * - p_pchg
     - six latch clocks, two local inverters, p_pchgb driver, 4.65 um; 8 fF
     - 25.5
     - 25.7
     - 23.5
     - 11.5
   * - p_pchgb
     - the K joined dummies' precharge gates and pass junctions; 3 fF
     - 14.1
     - 14.0
     - 13.7
     - 4.3
   * - dis
     - 23 discharge gates, 6.9 um; 8 fF
     - 31.6
     - 31.2
     - 30.4
     - 11.5
   * - p_cs
     - five 0.6 um share switches and the K joined dummies' switches, 4.2 um at K = 2; 8 fF
     - 27.0
     - 26.5
     - 26.2
     - 11.5
   * - p_eval
     - sixteen row pull-ups, the footer pair and the join switch, 4.5 um (7.4); 6 fF
     - 29.1
     - 21.8
     - 21.3
     - 8.6
   * - p_sae
     - the sae chain, 1.2 um; 6 fF
     - 14.3
     - 13.2
     - 13.0
     - 8.6
   * - Phases, total
     -
     - 167.1
     - 153.7
     - 144.9
     - 56.2
   * - footer pull-up
     - g_foot and the selected row's stack
     - 11.9
     - 10.0
     - 10.2
     - 0
   * - row gates
     - the selected row's driver gates, 1.6 um (2.8)
     - 10.0
     - 8.7
     - 7.7
     - 0
   * - wordline drivers
     - the extracted wordline and the drivers' junctions
     - 21.5
     - 19.9
     - 19.9
     - extracted
   * - latch clock inverter
     - four pass and four keeper gates, 1.8 um
     - 4.4
     - 4.4
     - 4.6
     - 0
   * - Wordline path, total
     -
     - 47.4
     - 42.7
     - 41.8
     -

Three attempts were made, each a scratch configuration with the netlists changed and measured with
``signoff sim CONFIG BENCH --corner CORNER`` on the extracted array; the third is in the macro.

#. The lines that drove more than their loads: p_sae 0.2/0.4 um (from 0.4/0.8), p_eval 0.4/0.8 um (from
   0.5/1.0) on 4.5 um of gate, because the sixteen row pull-ups shrink to 0.15 um and the footer pull-up
   to 0.5 um; the dis and p_cs PMOS 0.7 um (from 1.0); wordline drivers 1.3/0.8 um (from 1.6/1.2); the
   amplifiers' SR latches 0.3/0.2 um (from 0.4/0.3).
#. Attempt 1 and the nodes that turn over when the address or the data does: the amplifiers' output buffers
   0.4/0.8 um (from 0.5/1.0), the six address latches, the predecoders and the column selects at
   0.15/0.3 um (from 0.3/0.45).
#. Attempt 2 with every phase driver at or near the minimum: p_pchg and p_pchgb 0.15/0.3 um, dis 0.5/0.3 um,
   the p_cs PMOS 0.5 um, p_eval 0.3/0.6 um, p_sae 0.15/0.3 um, wordline drivers 1.0/0.6 um.

.. list-table:: The three attempts, extracted array
   :header-rows: 1
   :widths: 16 16 16 16 18 18

   * - Design
     - Energy bench, tt (fJ)
     - Read bench power, tt (uW)
     - Access, ss_cold (ns)
     - Sample margin, ss_cold (ns)
     - Other checks
   * - Landed amplifier
     - 407.7
     - 22.90
     - 4.61
     - 5.88
     - CI
   * - Attempt 1
     - 388.1
     - 21.79
     - 4.68
     - 5.81
     - share and decode at ss_cold
   * - Attempt 2
     - 388.1
     - 21.55
     - not run
     - not run
     - none
   * - Attempt 3, in the macro
     - 378.4
     - 20.98
     - 4.74
     - 5.76
     - read at every corner; share at ss_cold, ff_hot and fs_cold; decode at ss_cold

The energy bench reads one word at a time, so attempt 2's cuts, which act only where the address or the
data turns over, leave it unchanged and show in the read bench. With attempt 3 the phase lines stand at
144.9 fJ, inside the 140 to 155 fJ floor of T3, and the wordline path at 41.8 fJ. The decode bench at
ss_cold still ends the wordline within 0.37 ns of eval and keeps every other wordline under 10 mV (0.0096
V peak), and the share bench at ss_cold reads V_CS 3.6% and V_REF 7.2 mV from their targets, where the
landed design read 3.8% and 7.1 mV.

The read_energy row is met at 0.378 pJ. The 20 uW target is not: a read of every word in turn draws 41 fJ
a cycle more than the energy bench's word. The same scratch ammeters on the read bench split it as below.

.. list-table:: The read bench's supply by block, tt, fJ a cycle over the 64 words (scratch read deck with the energy ammeters)
   :header-rows: 1
   :widths: 34 22 22 22

   * - Block
     - Landed
     - Attempt 1
     - Attempt 3
   * - Amplifiers
     - 140.3
     - 137.1
     - 134.3
   * - Phase buffers and switch gates
     - 167.6
     - 154.1
     - 145.1
   * - Wordline path
     - 54.6
     - 49.8
     - 47.9
   * - Column path
     - 29.0
     - 28.5
     - 26.2
   * - Bitlines (vpre)
     - 65.5
     - 64.8
     - 65.2
   * - Dummies
     - 0.6
     - 1.1
     - 0.7
   * - Total, and the power at 50 MHz
     - 457.5 (22.9 uW)
     - 435.3 (21.8 uW)
     - 419.3 (21.0 uW)

Against the energy bench, the read of every word in turn adds about 23 fJ in the column path, whose
select line (four 0.6 um mux gates and 4 fF of wire) and address latches turn over every cycle, 12 fJ in
the amplifiers, whose outputs drive 30 um of wire and one gate whenever the data changes, and 6 fJ in the
wordline path. These are fixed loads. Reaching 20 uW needs 19 fJ a cycle more, and what is left above the
floors (the phase lines' 145 fJ against 140, the amplifiers' clocked nodes, the drivers already at 0.15 um)
holds less than that. The discharge limited to the selected group, which T3 keeps for the case where the
0.40 pJ row is still missed, was not built: dis takes 30.4 fJ, twelve of its 23 gates are the unselected
bitlines' (3.6 of its 6.9 um of gate, which with the driver's junctions take the 19 fJ that the 8 fF of
wire leaves, so about 9 fJ), and four decoded dis lines
with their wire and gates would take back part of that, so it cannot close 19 fJ either. The target stands
in signoff/pending as a goal on the supply_power figure, with 20.98 uW.

Drawn read path (S4, S5, S6)
----------------------------

rom_sa, rom_share and rom_dummy are drawn by layout/rom_sa.py, layout/rom_share.py and layout/rom_dummy.py,
each with its own configuration (signoff/rom_sa.toml, rom_share.toml, rom_dummy.toml) that checks DRC, LVS
and extraction and runs one short bench on the block, and signoff/rom.toml simulates all three extracted.
Their schematics lost their wire capacitors, and the nets between blocks moved to spice/rom_wires.spice at
the floorplan's lengths (datasheet, "Layout"). The dummies' route copies are drawn at 49.25 um, so each
sense-node route is estimated at that length and at the 0.124 fF/um that the drawn copy extracts.

Drawing changed the design in five places, each found by a bench and recorded in doc/failures.rst:

- The first amplifier drawing had an offset of -25 to -36 mV without mismatch from unequal latch wiring.
  The balanced drawing gives -1.25 to +1.25 mV at tt (``signoff sim signoff/rom_sa.toml offset
  --samples 0``), against -1.75 mV for the schematic.
- The first dummy bank put 260 fF of switched wire on p_cs, p_pchgb and the enables, and its ports sat at
  the unit pitch. The enables now sit under their units and the ports at the array's pitch with eight equal
  routes.
- The drawn inner, out, track and reset wiring slowed sae to dout from 2.2 ns to 4.1 ns at ss_cold, and the
  read bench's access time reached 6.87 ns at ss_cold, over the 6 ns limit (``signoff run
  signoff/rom.toml`` on the first cuts). The amplifier tails went from 0.15 to 0.45 um and the chain's
  track and reset pull-downs from 0.3 to 1.0 um, which brought sae to dout to 2.61 ns and the access time
  to 5.54 ns at ss_cold, 4.79 ns at sf_hot and 4.94 ns at fs_cold (single read runs before the p_cs change
  below).
- With about 32 fF of drawn and estimated wire on p_cs, the joined dummies' switches clipped near 0.35 V at
  ss_cold, and the model bench's worst error reached 21.6% at K = 7. The p_cs pull-up went from 0.5 to
  1.5 um, which lifted V_CS at K = 7 from 0.350 to 0.404 V in the model's core deck at ss_cold, against
  0.431 V from the model.
- Each amplifier's sn line ran beside vh, so every '0' sense node pulled the joined reference down as it
  fell, and the all-zero word put V_REF 25.6 mV below V_CS/2 at ss_cold, over the 25 mV limit. The share
  bench read only the reserved words then, on which the pull cancels. A VSS line now parts the sn line from
  vh, and the share bench reads every word (``signoff sim signoff/rom.toml share --corner C`` before and
  after, and the crossings below).

.. list-table:: Dummy against data unit, units bench at K = 2, extracted array
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - Schematic blocks, estimated wires (c_dummy / c_unit, fF)
     - Drawn blocks, before the p_cs change
     - Ratio before and after
   * - tt
     - 31.93 / 32.62
     - 44.61 / 42.04
     - 0.979, 1.061
   * - ss_cold
     - 31.18 / 32.50
     - 44.69 / 41.69
     - 0.959, 1.072
   * - ff_hot
     - 30.46 / 30.83
     - 43.76 / 41.57
     - 0.988, 1.053
   * - sf_hot
     - 32.19 / 32.52
     - 45.42 / 42.20
     - 0.990, 1.076
   * - fs_cold
     - 31.24 / 32.44
     - 44.15 / 41.87
     - 0.963, 1.054

The schematic left the dummy 1 to 4% light, which the share switches' injection filled. The drawn dummy is
5 to 8% heavy: the column multiplexer is not drawn, so the data side lacks its wiring while each dummy
carries drawn copies of the multiplexer devices with their wires. V_CS moved from 4 to 5% below ideal to 2
to 3% above it at tt and ff_hot, well inside the 12% limit, and the trims were left as they are. At ss_cold
before the p_cs change the dummies ended the share 75 mV above the sense nodes, which is the clipping of the
last item above.

The block configurations simulate the rest of the read path as schematics. With the dummy bank drawn and
the other blocks as schematics, the swing bench first read V_CS 18.7% high at K = 2 at ff_hot, because the
dummies carry copies of drawn data-side wiring that the schematic data side lacks. The block decks now put
the other drawn blocks' extracted wiring on their nets as lumped capacitors (benches/reference.sp and
benches/swing.sp name the sums).

.. list-table:: Block configurations before and after drawing (signoff run of each configuration)
   :header-rows: 1
   :widths: 30 35 35

   * - Figure
     - Schematic blocks, estimated wires
     - Drawn block
   * - offset without mismatch, tt / ff_hot (mV)
     - -1.75 / -2.25, each amplifier
     - amp0 -1.25 / -1.75, amp3 +1.25 / +1.25
   * - offset sigma, 100 samples, tt / ff_hot (mV)
     - 5.63 at tt (rom.toml)
     - 6.49 / 8.63
   * - worst mean offset, 100 samples (mV)
     - not run
     - -4.15, amp0 at ff_hot
   * - abs(V_REF - V_CS/2), ss_cold / ff_hot (mV)
     - 1.68 / 4.77
     - 3.96 / 9.19
   * - V_CS error at K = 2, ss_cold / ff_hot (%)
     - 3.06 / 1.16
     - 8.23 / 6.18
   * - worst V_CS error, K = 1 to 7, ff_hot (%)
     - 3.94
     - 6.68

The worst mean sits in amplifier 0, beside the sae chain, whose reset line couples more into one of its
inner nodes, which is why the offset bench reports amplifier 0 as offset_mv. The planted layout fault
(tests/faults/sa_gate_net_long.patch) runs one input's gate spine on to the sense-node bus. It passes DRC
and LVS, moves every amplifier by about +9 mV without mismatch (6.75 to 9.75 mV at tt), and sa_systematic
catches it on two runs.

With the VSS line between each sn line and vh, ``signoff run signoff/rom_sa.toml`` on this revision gives
DRC 0, an LVS match, an offset sigma of 6.48 mV at tt and 8.64 mV at ff_hot, a worst mean of -3.54 mV
(amplifier 0 at ff_hot) and 1.75 to 2.25 mV without mismatch. The planted fault, whose spine now runs on to
the raised sn line, gives 12.75 to 13.75 mV and is caught.

Read energy with the drawn blocks, energy bench at tt (three recorded attempts):

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Design
     - Total (fJ)
     - Amplifiers
     - Phases
     - Bitlines
     - Wordline
     - Column
   * - schematic blocks, estimated wires
     - 378.4
     - 122.8
     - 144.9
     - 65.3
     - 41.8
     - 3.0
   * - 1: first cuts of the three blocks
     - 892.7
     - 274.2
     - 493.6
     - 80.7
     - 41.1
     - 3.0
   * - 2: dummy enables under their units, equal routes
     - 719.1
     - 280.6
     - 305.1
     - 89.2
     - 41.2
     - 3.0
   * - 3: amplifier tail and inner tracks shortened
     - 710.5
     - 270.5
     - 306.7
     - 89.2
     - 41.2
     - 3.0

Attempt 1 ran with the first estimate of the sense-node routes (3 fF), the later ones with the 49.25 um
routes. The read_energy row (0.40 pJ) is missed and stands in signoff/pending. The budget held the
amplifiers' inner and out nodes and the chain lines at zero or a few fF of wire, and the phase lines at
39 fF. Drawn, each amplifier's tail, inner and out nets carry 5 to 7 fF (a common-centroid row of eight
1.6 um devices is 12 um wide, and each inner node joins two of them), the four amplifiers' track line
31 fF, and the phase lines to the dummy bank above the array about 65 fF with the bank's own p_cs and
p_pchgb. A read at 0.40 pJ would need the amplifiers within about 20 fF of switched wire in all, which
this input row cannot give, or the dummy bank much nearer the phase logic than the array's dummy columns
allow. The larger tails and drivers of the access-time fix brought the figure to 729.0 fJ in the CI run of
5cdf26c (amplifiers 281.2, phases 314.2, bitlines 89.3 fJ).

The CI run of 5cdf26c, with the three blocks drawn, met every row of signoff/rom.toml at every corner and
under mismatch but read_energy (access 5.55 ns at ss_cold, V_CS 2.9% at sf_hot, V_REF 9.0 mV at ss_cold,
model 7.0% at fs_cold, offset sigma 6.72 mV at tt), and rom_sa, rom_share and rom_dummy each gave SIGNOFF
PASS (V_REF 9.34 mV and V_CS 7.07% worst in the block benches). It took 78 minutes on 8 cores, over the 60
minutes held (S6): signoff/rom.toml alone took 69, against 50 before drawing, because the extracted blocks
make each whole-macro run about 22% slower (the read at tt took 16.5 CPU minutes against 13.6), and the
block configurations took 9. The units bench was not rerun after the p_cs change, and ``make crossings``
was not rerun with the drawn blocks: the share and offset crossing runs that were started beside the CI run
got no processor time and reached their time-outs.

Recorded runs
-------------

The runs below were made with ``signoff sim signoff/rom.toml BENCH --corner CORNER`` on the extracted array
with schematic periphery, at the revision that doubled the amplifier inputs. Q1 and Q3 were run at the revision that added the model. T1, T4, T6 and T7 were run at the revision that landed the low-energy amplifier, T3 at this one. They are kept here because
they are longer than CI allows, because their benches carry no row, or because they use a second code.

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - ID
     - Run
     - Result
   * - R1
     - ``share`` at tt and the other four corners
     - kick_mv = 33.8 at tt, 27.8 to 40.8 over the five corners. Every node on the pin side drops as the
       isolation devices open, while a '0' sense node stays clamped by its cell, so the '0' amplifiers see
       the largest change. The step lands after the gates are isolated and is common to all four
       amplifiers, so it does not reach a decision in progress.
   * - Q1
     - ``model`` at tt, ss_cold, ff_hot, sf_hot and fs_cold, at the revision that added the model
     - vcs_error_pct = 2.18, 5.31, 1.83, 3.81 and 4.00. At ss_cold the core clips at 0.427 V for K = 7, where
       the ideal is 0.630 V, and the model gives 0.444 V.
   * - Q3
     - ``make sa-records``, 100 samples at each corner, with the 20 ps step cap of the offset deck
     - offset sigma 7.05, 4.93, 9.98, 7.53 and 5.48 mV at tt, ss_cold, ff_hot, sf_hot and fs_cold, noise
       estimate 1.1 to 2.4 mV rms. The first run lost sample 42 at ff_hot to the time step
       (doc/failures.rst) and wrote no record.
   * - R2
     - ``read`` at every corner, all 64 words after calibration, one-hot and one-cold words included
     - word_errors = 0 at cal_k = 2, at every corner
   * - R2
     - ``read_below`` at tt: the search runs, but the macro is held at K = 1, one step below the calibrated K
     - word_errors = 0 at K = 1, access_ns = 3.31, so the one-hot and one-cold words read correctly one step
       below the calibrated K
   * - R3
     - ``retain`` and ``retain_leak`` at ff_hot; tests/cases/rom_core_leak.spice adds a 20 um off NMOS on
       bitline 0 with small junctions
     - kept_pct 102.9 without and 96.9 with the extra device. The device's own current carries 0.844 fC
       through the evaluate, which on the 31.2 fF unit of the ff_hot ``units`` run is 7.6 points of the
       0.355 V start. The bench shows 6.0 points, 21% less, because the node also starts lower and its other
       currents change with it.
   * - R4
     - ``read`` at tt
     - power_uw = 30.7 with the six address latches in rom_core, all 64 words read after cal_done
   * - R5
     - ``units`` at tt and ff_hot
     - dummy 30.9 fF against 31.7 fF for the mean of the four data units and C_H at tt, and 30.8 fF against
       31.2 fF at ff_hot. The dummy is left 2.4% under a data unit at tt, so that the ``share`` bench, which
       adds the cs switches' injection, reads V_CS 1.4% from the ideal there.
   * - R8
     - ``read`` at ss_cold and ff_hot with tests/cases/boot_stub.hex (the RV32I start-up stub, which holds
       none of the test patterns), after ``make CODE=tests/cases/boot_stub.hex``, with
       ``-D CODE=tests/cases/boot_stub.hex``
     - word_errors = 0 at cal_k = 2 at both corners. access_ns = 4.00 and power_uw = 23.4 at ss_cold,
       access_ns = 3.08 and power_uw = 40.5 at ff_hot, against 3.99 ns and 40.9 uW for code/rom.hex.
   * - R9
     - ``units`` and ``share`` at ss_passive_bcs and ff_passive_wcs, from ``make crossings``
     - dummy against a data unit 0.968 at ss_passive_bcs and 1.000 at ff_passive_wcs (0.930 and 1.103
       with the old trim), V_CS 4.3% and 0.6% below ideal. The share bench gives vcs_error_pct = 2.52 and
       3.81, where the old trim gave 5.3 and 10.7 on the extracted array.
   * - Q5
     - ``units`` at tt with the copy gates precharged and no trim, on a scratch copy with the amplifier
       inputs of that time (0.8 um)
     - dummy 24.3 fF against 27.3 fF, 11% short where Q5 found 25% without the precharge, and V_CS 9.3% low.
       The 1.25 um trim closes the rest.
   * - T1
     - ``read`` at ff_hot and tt without the step cap, with the low-energy amplifier; scratch copies of the
       ff_hot deck with one change each (doc/failures.rst)
     - stops at 872.901 ns (ff_hot) and 712.968 ns (tt), each about 0.9 ns after sae; with a 100 ps cap the
       ff_hot read gives 0 misread words and access 3.53 ns
   * - T4
     - ``read``, ``share`` and ``energy`` at tt and ss_cold, with and without the cap
     - the table in doc/failures.rst; the largest moves are 30 ps of access time and 0.28 points of V_CS at
       ss_cold
   * - T6
     - ``read`` at ss_cold, and at ss_hot through benches/crossings.toml
     - sample_margin_ns = 5.88 at ss_cold and 5.77 at ss_hot, access 4.61 and 4.72 ns
   * - T3
     - ``energy`` and ``read`` at tt for each attempt, on scratch configurations; ``read`` at every corner,
       ``share`` at ss_cold, ff_hot and fs_cold and ``decode`` at ss_cold for the third
     - the attempts' table in "Phase lines and wordline to their floor"; with the third, 0 misread words at
       every corner, access 4.74 ns and sample margin 5.76 ns at ss_cold, V_CS 3.6%, 1.2% and 3.1% from
       ideal at ss_cold, ff_hot and fs_cold
   * - T7
     - ``read`` (tt, ss_cold), ``mismatch`` (two samples), ``share`` (tt, ss_cold) and ``energy`` (tt,
       ss_cold) with ngspice's xtrtol at 7, and ``mismatch`` and ``energy`` at 3 and 2, on the design that
       landed the amplifier; ``mismatch`` with the fixture's phase sources rewritten without breakpoints
     - the co-simulation's 'A' devices make ngspice lower trtol from 7 to 1 for the whole deck. At 7 the
       decks ran in about half the time, but access moved by 46 to 57 ps, the energy by 3.3 fJ and V_CS by
       0.19 points; at 3 access moved by 20 to 40 ps and at 2 by 11 to 20 ps, and the energy by 1.6 fJ. Each
       is beyond the 10 ps and 1 fJ that the rows resolve, so trtol stays at 1. The sources without
       breakpoints cut 15% of the time points and none of the run time

Crossing corners
----------------

The ranges of the specification allow crossings of process, supply, temperature and passives beyond the five
sign-off corners. ``make crossings`` runs each bench below with ``signoff sim`` at four such crossings and at
ss_cold, one bench and corner at a time on one core, and lists the figures and CPU time of each run. The
figures below are from that target on this revision, with the phase drivers and the wordline path at their
floor. The array, units,
share and decode benches simulate the extracted layout of the array with schematic periphery, and the offset
bench simulates the schematic amplifiers alone. The offset bench takes 20 samples with fixed seeds, against
the 100 of its row, and the share bench runs only at the two passive crossings and ss_high_cold. These
corners stay outside CI.

.. list-table::
   :header-rows: 1
   :widths: 8 18 18 18 18 18

   * - Bench
     - ss_cold: ss, 1.08 V, -40 C, wcs
     - ff_low_hot: ff, 1.08 V, 105 C, bcs
     - ss_hot: ss, 1.08 V, 105 C, wcs
     - ss_passive_bcs: ss, 1.08 V, -40 C, bcs
     - ff_passive_wcs: ff, 1.32 V, 105 C, wcs
   * - ``units``
     - c_dummy_ff = 31.18, c_unit_ff = 32.50, V_CS 5.1% below ideal
     - c_dummy_ff = 31.98, c_unit_ff = 32.45, V_CS 3.4% below ideal
     - c_dummy_ff = 31.62, c_unit_ff = 32.14, V_CS 3.0% below ideal
     - c_dummy_ff = 30.72, c_unit_ff = 32.50, V_CS 6.2% below ideal
     - c_dummy_ff = 30.94, c_unit_ff = 30.87, V_CS 2.1% below ideal
   * - ``share``
     - not run
     - not run
     - not run
     - vcs_error_pct = 4.58, vref_error_mv = 5.03
     - vcs_error_pct = 2.20, vref_error_mv = 6.05
   * - ``decode``
     - decode_errors = 0 in 37 '0' reads, wl_rise_ns = 0.367, wl_fall_ns = 0.367, zero_ns = 0.533,
       wldrv_pj = 0.054, colmux_pj = 0.020
     - decode_errors = 0 in 37 '0' reads, wl_rise_ns = 0.259, wl_fall_ns = 0.268, zero_ns = 0.394,
       wldrv_pj = 0.061, colmux_pj = 0.022
     - decode_errors = 0 in 37 '0' reads, wl_rise_ns = 0.379, wl_fall_ns = 0.391, zero_ns = 0.554,
       wldrv_pj = 0.055, colmux_pj = 0.020
     - decode_errors = 0 in 37 '0' reads, wl_rise_ns = 0.367, wl_fall_ns = 0.367, zero_ns = 0.533,
       wldrv_pj = 0.054, colmux_pj = 0.020
     - decode_errors = 0 in 37 '0' reads, wl_rise_ns = 0.181, wl_fall_ns = 0.201, zero_ns = 0.294,
       wldrv_pj = 0.090, colmux_pj = 0.034
   * - ``offset``
     - sigma 5.85 mV, decision 2.28 to 2.49 ns
     - sigma 7.65 mV, decision 1.31 to 1.38 ns
     - sigma 6.57 mV, decision 2.10 to 2.25 ns
     - sigma 5.81 mV, decision 2.27 to 2.48 ns
     - sigma 8.17 mV, decision 0.95 to 1.00 ns
   * - ``array``
     - kept_pct = 100.0
     - kept_pct = 96.4
     - kept_pct = 99.9
     - kept_pct = 100.0
     - kept_pct = 96.8

The offset bench's decision time runs from sae to dout at 90% with a full V_CS/2 input. Against the figures
of the earlier amplifier, the offset sigma fell at the fast crossings (9.41 to 7.65 mV at ff_low_hot, 10.7
to 8.17 mV at ff_passive_wcs), and V_CS moved about 2 points lower in the units bench, most of it from the
dummy redesign. The share bench at the two passive crossings and the read bench at ss_hot
(``signoff sim benches/crossings.toml read --corner ss_hot``: 0 misread words, access 4.84 ns, dout 5.66 ns
before the clk edge that samples it, 16.6 uW) meet every row. The smaller row pull-ups and footer pull-up
slow the wordline's fall at eval's end: 0.367 ns at ss_cold and 0.391 ns at ss_hot, where the landed design
gave 0.323 and 0.312 ns, and at ss_hot the previous row's wordline is still at 60 mV as the next cycle
starts, against the decode bench's 108 mV (10% of VDD) for a wordline that is not selected.

The share row above is of the schematic blocks and of the reserved words alone. With the three blocks
drawn, the share bench reads every word after the search, and ``make crossings`` runs it at the two passive
crossings and at ss, 1.32 V, -40 C (ss_high_cold, wcs passives), where the reference fell furthest. The
table gives those runs and the five sign-off corners (``signoff sim signoff/rom.toml share --corner C``),
before the VSS line between each sn line and vh (on a copy of 5cdf26c's layout with this revision's share
bench) and on this revision. V_REF - V_CS/2 is signed, and its limit is 25 mV either way. The lowest word
is 0x0 at address 51 and the highest 0xF at address 5 in every run.

.. list-table:: Share bench over every word, drawn blocks: V_REF - V_CS/2 from its lowest to its highest word (vref_low_mv, vref_high_mv), and vcs_error_pct
   :header-rows: 1
   :widths: 20 22 14 22 14

   * - Corner
     - Before (mV)
     - Before (%)
     - This revision (mV)
     - This revision (%)
   * - tt
     - -25.40 to +13.04
     - 3.67
     - -0.59 to +14.36
     - 1.56
   * - ss_cold
     - -25.62 to +8.38
     - 2.98
     - -3.64 to +9.57
     - 1.49
   * - ff_hot
     - not run
     - not run
     - +2.52 to +19.21
     - 1.72
   * - sf_hot
     - not run
     - not run
     - -1.73 to +11.81
     - 2.14
   * - fs_cold
     - not run
     - not run
     - -0.39 to +12.96
     - 1.84
   * - ff_passive_wcs
     - -26.98 to +15.52
     - 4.71
     - +0.31 to +16.95
     - 2.47
   * - ss_high_cold
     - -29.74 to +12.25
     - 3.86
     - -2.37 to +13.81
     - 1.76
   * - ss_passive_bcs
     - not run
     - not run
     - -1.86 to +11.40
     - 2.10

Before the line was drawn, the four all-zero words sat 20 to 30 mV below V_CS/2 and the all-one words 8 to
16 mV above it. On this revision the four falling nodes of an all-zero word move V_REF by about 15 mV against
the all-one word. The four source risers of each sense node that still cross vh and vl (0.19 fF each way)
account for about 6 mV of that, as charge on the joined reference of about 90 fF. The rest was not traced.
A share run took 22 to 26 CPU minutes with eight or more runs on the machine.

The decode bench holds no kit resistor or capacitor, only extracted and ideal wire capacitance, so it gives
the same figures at ss_cold and ss_passive_bcs. Every row that these benches carry is met at every crossing.
Before the amplifier inputs were doubled, the same target gave an offset sigma of 12.8 mV at ff_low_hot and
14.5 mV at ff_passive_wcs, which missed the sa_offset_sigma row (doc/failures.rst). In one sample at
ss_passive_bcs the amplifier was still deciding when the output latch sampled it, at an input 3.6 mV from the
bracket's end in the last steps of the search. The offset bench takes such an input as the trip point and
prints a note, and fails the run where it happens earlier in the search.
