Design review
=============

The receiver plan was reviewed before design work by readers who had no part in it.
The plan was read against the specification, and each case was worked out from the kit's figures.
Nothing was simulated in the review, and only faults that could be shown with a failing case were kept.
Each finding below is kept with the fix that was taken into the plan and the bench or later work that covers it.
Where the cover is later work, the item stands in ``signoff/pending``.

Cases 11 to 18 come from a second reading, after the first cut had landed.
Cases 11 to 14 were worked out from the plan and the specification in the same way.
Cases 15 to 18 came from reading the first netlists, benches and clkgen waveforms (clkgen simulated at tt through ``signoff sim``).
Cases 19 to 25 come from a third reading, of the first cut's netlists against the plan and of the records that one whole ``signoff run`` at the corners left behind.
No new simulation was run for them, and where a cause was inferred rather than shown, the case says so.
Cases 26 to 31 come from a fourth reading, once the corners had closed.
Case 26 comes from the records that one whole ``signoff run`` at commit e36346a left behind.
Cases 27 to 31 come from reading the specification, the plan and the landed netlists, with each figure worked out from the kit's model files and the netlists, and nothing was simulated for them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The rejection formula had the wrong sign for our phase order. Q leads I for a tone above fLO, so the old formula gave -44 dB for a perfect part.
     - high
     - Wanted sideband A_I - jA_Q, image A_I + jA_Q. A negative rejection means swapped I and Q.
     - ``tests/test_spectrum.py`` and ``tests/test_tones.py`` check the sign for Q leading and lagging. rx_gain prints ``iq_phase_deg``, which must be +90. ``tests/test_trim.py`` trims a part whose tone sits at fLO+10 and at fLO-10 MHz and reads opposite rejections, and a part with I and Q swapped fails.
   * - 2
     - Nothing held the virtual grounds at RF. With only Cf the node steps by about 0.7 of the rf voltage within a pulse.
     - high
     - Cvg of about 30 pF per virtual ground (6 pF differential pairs and 6 pF common mode) in capbank.
     - rx_gain at tt against the kernel with an ideal amplifier (design notes). ota_loop includes Cvg.
   * - 3
     - A clk2x duty error or a master-slave delay difference is an I/Q width error that no delay trim reaches. A 51% duty limits rejection to about 36 dB.
     - high
     - Identical, equally loaded master and slave latches and a differential input buffer. The trim stays on the 25% pulses.
     - clkgen prints ``iq_width_ps`` and ``iq_width_duty51_ps`` (a run with a 51% clk2x duty). irr covers it over mismatch samples.
   * - 4
     - Switches sized at a nominal drive and a 6 mW clock budget do not close at ss, -40 C, where the overdrive is only 0.2 V.
     - medium
     - Mixer and C2 switches 112 um (15 ohm at slow), C1 switches 168 um (10 ohm), Rm = Rn = 35 ohm. Clock budget 9 mW.
     - rx_gain prints ``power_mw`` at tt with ``power_vdda_mw`` and ``power_vddlo_mw``.
   * - 5
     - A trim step set by a driver's resistance moves 2.6 times over corners and crossings, wider than 1.7 to 4 ps.
     - high
     - The step comes from an rppd resistor and identical unit MIM cells switched on their ground side, after a balanced inverter.
     - clkgen rows at the three corners, and the clkgen bench at the crossings (steps 1.80 ps at ff -40 C to 3.67 ps at ss 85 C).
   * - 6
     - Each amplifier had a second stable state with its inputs high, which a running LO does not leave.
     - high
     - Clamps of the virtual grounds and outputs to vcm until the bias is ready, rf tied to vcm through 20 kohm, and a latch breaker that pulls the outputs down when the common-mode error amplifier finds them far above vcm.
     - startup bench with every amplifier node starting at vdda (row bbamp_startup). Started at vdda with the bias running, every amplifier leaves the state at every corner and crossing (plain ngspice, design notes).
   * - 7
     - The CI corners pair wcs with -40 C and bcs with 85 C, which hides the rsil spread. The crossings move the gain by -1.8 and +1.2 dB and the 80 MHz rejection to about 15 dB.
     - medium
     - Targets of 18 dB gain and 23 dB rejection at tt.
     - rx_gain at the crossings (``make crossings_rx``). On the design with the gain trim at mid code the gain is 14.12 dB or more at every crossing, and the rejection at ff, -40 C with bcs passives (16.54 dB) holds its row but misses the 17 dB target (pending, crossings).
   * - 8
     - The CI run may not fit 30 minutes and can pass the 120-minute limit.
     - high
     - Faults aimed at short benches. The whole-receiver transient is kept short (saved nodes only, start from the operating point).
     - The measured transient and CI times are recorded in the README.
   * - 9
     - The noise target was below the floor, and a frozen-phase .noise reads low.
     - low
     - Target 8 dB (stretch). The noise bench corrects the frozen figure for folding.
     - noise prints ``nf_frozen_db`` and the corrected ``nf_db``.
   * - 10
     - The trim can close a gap that is only checked at mid code.
     - medium
     - Duty 23 to 24% and a 10 ps gap at mid code.
     - clkgen prints ``gap_code0_ps`` and ``gap_code15_ps``. irr prints ``gap_chosen_ps`` from its transient at the chosen codes, held by the row irr_gap_chosen. The longest phase misses the 23 to 24% target at every corner (pending, phase_duty_target).
   * - 11
     - The trim search can pick codes that make neighbouring phases overlap. A single tone sees only (t1 + t3) - (t0 + t2), so with lo3 13 ps late a search of phase 1 alone nulls the error at code 3 and leaves lo0/lo1 and lo3/lo0 overlapping by about 3 ps.
     - high
     - The search shares a correction between phases 1 and 3 in alternate steps and never takes a neighbouring code difference above n_max, the largest whose gap stays positive at slow and fast.
     - The clkgen gap at the worst permitted code pair is the row clk_gap_worst_pair at every corner. ``tests/test_trim.py`` recovers a part with lo3 13 ps late without asking for any code set beyond the pair limits, and irr's row irr_gap_chosen holds the gap at the chosen code.
   * - 12
     - No baseband load was defined, so the phase margin could be signed off unloaded. 10 pF more on each output moves the output pole from about 680 to 180 MHz and costs about 17 degrees.
     - medium
     - Each output drives at most 2 pF to ground and each pair at least 20 kohm across (port table). Every bench that holds a bbamp carries that load.
     - ota_loop prints the worst margin of no load and full load. The receiver harness, startup and noise benches carry the full load.
   * - 13
     - rxctl had no load rule and no reset value for en, so a wake-up reset could run the receiver at mid code, untrimmed.
     - medium
     - Reset gives mid code, en low and loaded low. en is en_req and loaded, so the receiver runs only after the production code was loaded since reset.
     - ``benches/rxctl_tb.sv`` around the model in Icarus drives reset, load and enable in order and the wrong orders (enable before load, load during reset) and prints its failures (row logic_bench), and its reset test counts unknown outputs (row logic_reset). The planted fault rxctl_load_ignores_gain drops the gain field from the load and is caught by logic_bench.
   * - 14
     - The clk2x duty had no stated range. A 51.5% clock at 0.9 GHz gives an amplitude error near 4.7%, which limits rejection to 32.6 dB at every code.
     - high
     - clk2x duty 49.5 to 50.5% at the differential crossing (port table). A duty-correcting buffer is a later mode.
     - clkgen records the I-pair less Q-pair width at 49.5, 50 and 50.5%. ``make duty`` records the receiver's rejection at both ends at tt on one seed.
   * - 15
     - The clock rows could not run, because the clkgen bench is fed from vddlo alone and uses no {vdd}.
     - medium
     - The locked clock rows carry the reason (clkgen is fed from vddlo, which each corner sets).
     - The clock rows at every corner in ``signoff run``.
   * - 16
     - The loop-gain bench measured nothing. In ngspice's control language x$phase.name reads the variable phase.name, so every alter failed and no loop was injected.
     - high
     - The bench writes x{$phase}.name, and a failed alter or measure leaves no figure.
     - ota_loop rows at every corner.
   * - 17
     - The loop-gain bench held vcm and the bias currents ideal, which hides the divider's impedance inside the common-mode loop.
     - medium
     - ota_loop uses the real bias block, and only the probes are ideal.
     - ota_cm_pm with the real bias.
   * - 18
     - The clock measurement had no tests, although it turns the clkgen records into five locked figures.
     - medium
     - Known-answer tests of the clock measurement.
     - ``tests/test_clock.py``: pulse trains of known width, gap and delay, widths unequal in both orders, a missing and a garbled record.
   * - 19
     - At slow the trim cell narrowed and shrank the pulse instead of delaying it. Its node sat after the AND, saw a 25% pulse and did not settle within it, so lo0 was 222, 199 and 143 ps wide at codes 0, 8 and 15.
     - high
     - The trim sits on the AND's 50% inputs, a line on each input with one code, both LO edges from a rising edge on identical lines, and a second RC section that fixes the slope the receiver sees.
     - The clkgen bench prints ``width_code0_ps``, ``width_code15_ps``, every step, ``step_neighbour_pct`` and ``rail_min_pct`` at every corner, and ``make crossings`` runs it at the crossings. On the extracted clkgen the width change stays within 0.98 ps, and step linearity still misses its budget (pending, trim_step_linearity).
   * - 20
     - At slow the divider's edges were not timed by the clk2x crossings meant to time them (lo0 fall weight 0.08), so the I/Q width split became a difference of MOS delays.
     - high
     - ck and ckb come from cross-coupled chains, en is out of the first stage's stack, and the latches have stronger keepers and a common-mode breaker.
     - The clkgen bench prints each edge's weight (``weight_min``) from its 49.5 and 50.5% runs. On the extracted clkgen the weight is 0.74 at tt, 0.37 at slow and 0.88 at fast in the CI run that the README names, so the case stays open (pending, clock_edge_timing), with its causes and three attempts in the design notes. The divider's start from its common-mode state is the row clk_start.
   * - 21
     - The one-cycle coherent DFT read a drift of the records across the window as a quadrature component, so the slow corner's phase error was largely a measurement artefact.
     - high
     - The measurement fits the tones with an offset and a drift. The clock inputs start at their running level, which removed the main drift at slow.
     - ``tests/test_spectrum.py`` recovers a tone plus a 5 mV exponential of 50 ns within 0.05 dB and 0.2 degree. rx_gain prints the gain and phase of a window from 75 ns beside the 100 ns one. On the extracted core they agree within 0.04 dB and 0.14 degree at every corner in the CI run that the README names.
   * - 22
     - The extraction is capacitance only, so it cannot show the phase lines' resistance, which at slow could cost 1.2 to 2.7 dB of gain while the VDD/2 rows stay put.
     - high
     - Phase lines on 6 um of TopMetal2 (about 0.17 ohm) with fingers contacted at both ends in swbank, and clkgen's last driver at the edge that abuts its switch group.
     - The clkgen bench prints the duty above the conduction level. Both cells are drawn, each last driver sits at the top edge under its TopMetal2 phase line (1.3 ohm from its drains to the line, layout note), and the receiver benches run both extracted, so the clock rows and the gain at slow are measured on the extracted core.
   * - 23
     - A model fed the VDD/2 duty reads about 2 dB high at slow, because the switches conduct only above vcm + Vt.
     - medium
     - The model takes each phase's conduction width or the conductance from its recorded gate waveform.
     - The model rows model_gain_500 and model_gain_900 at every corner, slow included, and ``tests/test_model.py`` checks the conduction width that the model takes from a known gate waveform.
   * - 24
     - CI passes 30 minutes once the trim and the model run (31 minutes measured on one machine).
     - medium
     - The mid-code and chosen-code transients of a sample share one deck, the model's LO timing comes from that deck, and faults go on short benches only.
     - The circuit and layout faults sit on short benches (ota_loop, model_blocks and swbank's LVS) and the logic fault on the logic bench. The CI time, the unit transient and the model search time are in the README. The whole CI run is still longer than 30 minutes, and the README gives its time and where it goes.
   * - 25
     - The noise estimate reads 35 dB, because a frozen phase shows half of the rf current to the amplifier as common mode.
     - low
     - The estimate states its method, corrects for the 4-path operation and the frozen common mode, and is set beside the first-order floor.
     - The noise bench prints the frozen-phase figure, the figure corrected for the 4-path operation and the frozen common mode, and the first-order floor beside them (design notes, noise estimate). The row is a stretch row, and the corrected figure misses it (pending, noise_estimate).
   * - 26
     - A delay trim alone cannot reach 35 dB, because the I/Q amplitude error is out of its reach. On one seed irr read a Q to I gain ratio of about -0.7 dB at slow and -0.4 dB at tt and fast, and 0.7 dB alone caps the rejection near 28 dB whatever the phase. The pulse widths cause it. The kit draws dl and dw per device whatever its area, so the I-pair less Q-pair width spreads 9 ps rms at tt on the schematic, and the best matching attempt reached 4 ps rms with a clkgen of 13.1 mW.
     - high
     - A 4-bit gain trim in the Q amplifier's feedback on trim[19:16], mid code 8. Each bit switches a branch of rsil and cap_cmim with the time constant of Rf Cf, so the code moves the gain and not the baseband pole. A set bit switches its branch out, so the gain rises with the code, in steps of 0.10 to 0.20 dB over -1.2 to +1.1 dB. The switches sit at the virtual-ground end. The I amplifier is the same cell at mid code. The trim procedure sets the gain code first, from the measured I/Q ratio.
     - The bbamp_gain rows at every corner: the smallest and largest step (gain_trim_step_min, gain_trim_step_max), both ends of the range (gain_trim_low_end, gain_trim_high_end) and the range's change against tt (gain_trim_span). ota_loop takes the worst margin over gain codes 0, 8 and 15. ``make gaintrim`` runs irr outside CI, sets each sample's gain code from its own mid-code ratio and reruns the sample at that code, and the design notes keep its record. In the whole CI run at commit 1555027 every seed's untrimmed ratio lies within the trim's range (-0.79 to +0.13 dB), and the gain code left at most 0.071 dB at tt and slow in ``make gaintrim``. irr sets the gain code first on every seed and prints the trimmed ratio beside the trimmed rejection (rows irr_trimmed and irr_trimmed_stretch).
   * - 27
     - The model chooses the codes, but nothing checked it on the I/Q ratio and phase that decide the rejection. At slow a 0.71 dB gain error must be predicted within 0.30 dB for 35 dB. The gain-against-width slope pi cot(pi w/T) is 6.1 at the 151 ps conduction width and 4.3 at the 199 ps width at VDD/2, so a slope 45% off leaves about 0.32 dB (34.6 dB), while both model rows, which allow 1 dB of absolute gain, pass.
     - high
     - The model is anchored to each sample. Its mid-code I/Q ratio and phase are replaced by the transistors' own from the same irr deck, and it supplies only the change that each code makes.
     - irr prints the model's and the transistors' mid-code ratio and phase side by side (``model_ratio_mid_db``, ``rx_ratio_mid_db``, ``model_phase_mid_deg``, ``rx_phase_mid_deg``), and ``tests/test_trim.py`` checks that the anchored model device returns the part's own ratio and phase at mid code.
   * - 28
     - n_max is set on a sample without mismatch, so the search can still choose overlapping codes. At tt the gap falls 2.49 ps a code, and the worst of six mismatch samples keeps 2.66 ps of the 8.53 ps gap at mid code, so a difference of 2 codes overlaps by 2.3 ps and one of 3 by 4.8 ps. No row held the gap at the chosen code.
     - medium
     - On each sample every neighbouring pair may differ by floor((gap - 1 ps) / step) codes, from that sample's own mid-code gaps, and never by more than n_max. With the amplitude trimmed first, one code reaches 0.6 to 1.1 degrees.
     - irr takes each pair's limit from the gaps of its own mid-code transient and prints the gap at the chosen code, which the row irr_gap_chosen of the project's own configuration holds at 0 ps or more on every seed and corner.
   * - 29
     - The CI estimate was below the project's own record. 16 receiver transients took 24 of the 25.7 CI minutes, so the 31 transients that the plan first counted for the trimmed run come to about 46 minutes, and the model search runs in series inside each irr deck.
     - medium
     - The model's 0.9 GHz comparison was to take rx_gain's record, which would leave 28 transients (about 40 minutes on 8 cores), but signoff gives every bench its own folder, so the model bench runs its own. The model search is timed.
     - irr prints the search time (``search_s``) and the model's preparation time (``model_setup_s``) of every sample, and the README gives the CI time and the unit transient. signoff shares no record between benches, so the model bench runs rx_gain's own deck again at 0.9 GHz (pending, model_rx_record, a 'tool:' row).
   * - 30
     - Equal time constants do not keep the gain code out of the I/Q phase. The loop gain at 10 MHz is finite (57 to 140), so a code that moves the feedback by 13% moves the Q phase by 0.25 to 0.9 degree over the range, 0.02 to 0.06 degree a step. A budget on the pole alone would not show it.
     - medium-low
     - bbamp_gain records the complex gain at every code, driven from the kernel's equivalent source with Cvg, and the model takes the complex gain rather than its magnitude.
     - bbamp_gain prints the I/Q phase over the range at every corner, and the model takes its complex gain per code (``tests/test_model.py`` checks that the gain code scales the feedback admittance). The table's change per code is still smaller than the receiver's (pending, model_gain_code).
   * - 31
     - A tester's own I/Q channel mismatch is trimmed into the part. A tester whose Q channel reads 0.2 dB high and 1 degree late leaves a part at about 0.3 dB and 1.35 degrees with the half-step residues, 33.6 dB in the application.
     - medium
     - The procedure takes a channel correction, from a record with the tester's I and Q inputs exchanged or one common reference on both, and refuses to trim without one. The model and ngspice devices carry an ideal correction that says so.
     - ``tests/test_trim.py`` plants a tester whose Q channel reads 0.2 dB high and 1 degree late, corrects it from a record with the inputs exchanged and gets the clean part's codes, while the same tester trusted without a correction gives other codes. A device with no correction is refused before any record is asked for.
   * - 32
     - One 0.9 GHz code served 0.4 to 1.0 GHz, but width-made I/Q ratios scale with fLO.
     - high
     - Four LO bands, the top one 0.925 to 1.0 GHz.
     - make bands; one slow seed misses (pending, irr_high_end).
   * - 33
     - The datasheet gave no clk2x level, though at slow a weak clock stops the divider, and said en stops the clock buffer.
     - medium
     - A 1.2 V peak-to-peak minimum; en's row names what keeps running.
     - The benches' own clk2x level.
