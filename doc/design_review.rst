Design review findings
======================

The plan was reviewed twice before design work, and the first netlist and the revised plan
were reviewed again before the core was drawn. The I/Q pair's plan and both forms of its LO
path were reviewed in turn, and so was the plan to hold the transconductor over supply and
temperature (R26 to R30). The table keeps each finding with its failing case, its severity,
what was done, and the row, bench or make target that covers it. The two rows after D15 are
cases from a later reading of the plan. R6 to R8 concern the noise and error model.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - A saturated quad with the IF near 1 V limited IIP3 to -26 to -11 dBm, while a model of the
       transconductor alone read about 0 dBm.
     - high
     - The quad is passive: loads to vss, no DC current, each switch a resistor or an open.
       The model must cascade the switch conductance nonlinearity with fold_gm's g3.
     - row ``iip3`` (the model cascades fold_gm's surface in its input and output with each
       switch's surface in both terminals); row ``iip3_transistors`` and ``make iip3-ends``
   * - D2
     - The gain expression counted the tank twice and left out the Cin divider, 8 dB off.
     - high
     - k_in = Cin/(Cin + Cgg) enters the expression, and the tank appears once, as (8/pi^2) Zt
       in parallel with RL.
     - ``make tank`` prints k_in and the expression; the model prints it as ``expression_db``;
       row ``model_agreement``
   * - D3
     - Nothing held the quad current with the LO running (5 to 120 uA over corners).
     - high
     - The passive regime removes the quad current. vblo and the LO amplitude set only the
       window and the on-resistance.
     - ``conversion`` bench prints ``window_pct``; rows ``gain_typical``, ``gain_corners``
   * - D4
     - A diode-connected replica could not copy the quad's drain voltage (DIBL, 2.7 to 7.6 times).
     - medium
     - The quad has 0 V across it. The replica in fold_bias sets only the idle gate point, and
       holds it 0.25 V under the unit threshold within 5 mV over the three corners.
     - ``conversion`` bench ``window_pct`` at every corner; row ``startup`` prints ``vblo_v``
   * - D5
     - The switch noise transfer assumed a tail source, missing about 7 in F.
     - high
     - No DC current in the switches. The model carries each switch's channel noise, from .noise
       of a quad unit at the gate voltage of each LO phase, as a white source that follows the LO,
       and applies eq. 4.1 and 4.2 to the gate noise with the quad's real mean current (0.7 uA at
       tt).
     - row ``noise_figure``
   * - D6
     - The resonant capacitance left out the transconductor's output node (about 100 fF), so the
       tank resonated near 2.1 GHz.
     - medium
     - xp and xn carry estimated wire loads beside yp and yn in fold_mixer. The tank is sized
       against the node's full capacitance.
     - ``make tank`` prints the resonance and the capacitance a side; row ``gain_flatness``
   * - D7
     - The power row was locked at tt only, and fast silicon took the first split to 4.0 to 4.4 mW.
     - high
     - The power row runs every corner at 1.2 V and 27 C from a short bench.
     - row ``power``
   * - D8
     - The LO buffer's self-biased inverter had no stability row.
     - high
     - Row added and measured on the closed loop by two current injections.
     - row ``stability_lo_buffer``
   * - D9
     - CI would have run 35 to 40 minutes.
     - medium
     - Transients of 300 ns at most, flatness at three tones, power from a short bench, the
       planted fault on the start-up row.
     - measured bench times in the README
   * - D10
     - The vblo filter could take 2.7 us to settle.
     - medium
     - The vblo filter is 1 pF on 33 to 41 kohm, a time constant of 30 to 46 ns.
     - row ``startup``
   * - D11
     - The -30 dBm gain tone compressed the mixer by 0.6 to 2.4 dB.
     - medium
     - The gain tone is -40 dBm available, and compression is measured apart.
     - ``conversion`` bench; ``make compression``
   * - D12
     - The drawn core's configuration had no locked limits.
     - medium
     - The core's configuration includes its own locked limits (kind analog, the three
       corners, gain_corners on the extracted core).
     - ``signoff run signoff/fold_core.toml``
   * - D13
     - The gain expression reflected RL into the tank, reading 16.6 dB where a switched-network
       solution gave 8.3 to 10 dB.
     - high
     - G = (2/pi) Gm k_in k_o [RL || (8/pi^2) Zt] with Zt a side. The model solves the
       switched network over LO harmonics and prints this expression as its check.
     - ``make tank`` prints the expression beside the conversion bench; the model's
       ``expression_db``; row ``model_agreement``
   * - D14
     - CMOS edges at the gates fixed the window near 48% whatever vblo was, leaving 10 ps
       between partners.
     - high
     - A near-sine drive could not hold the window at both ss_cold and ff_hot, so the last LO
       stage drives a rounded pulse of about 40% duty (a skewed inverter and a series rppd
       against the output capacitor and the gate). vblo sits 0.25 V under the unit threshold,
       and each switch conducts for 33 to 40% of the period. The window is measured.
     - ``conversion`` bench prints ``window_pct`` and ``skew_ps``
   * - D15
     - As D12.
     - medium
     - As D12.
     - ``signoff run signoff/fold_core.toml``
   * - Start-up of a dead reference
     - The start-up row compared the reference with its own end values, so a reference that
       never starts, or a start-up device that never turns off, would pass.
     - high
     - The start-up bench ramps from 0 V with every node discharged and fails the run when the
       final reference current lies outside 3 to 25 uA or the start-up device still conducts.
     - rows ``startup``, ``reference_live`` and ``startup_released``; planted fault
       ``tests/faults/startup_gate.patch``
   * - Noise with the quad held
     - .noise with a switch held on shorts the IF node to the tank (0.09 ohm at 1 MHz), so the
       noise figure would read several dB low.
     - high
     - The model takes only each device's noise density from .noise, with the quad idle and the
       core's ports held at 0 V, and carries every source, RL and tank loss included, through the
       solved switched network. The switches are carried as sources that follow the LO.
     - rows ``noise_figure`` and ``noise_typical``
   * - R1
     - IIP3 read -10.5 dBm at ff, 1.08 V, -40 C on transistors, and IIP3 plus gain stayed
       near 6 to 6.5 dBm at every end.
     - high
     - Halving RL and holding the inverter's output showed that the RF swing on the source
       nodes sets the intercept. A 216 fF MIM on each source node brings it to 329 fF
       (extracted) and the tank to 12.65 nH and 1.5 kohm a side. The gain is 11.9 dB at tt.
     - row ``iip3_transistors``; ``make iip3-ends``; row ``iip3``
   * - R2
     - The reference current moved 3 to 5% over the last 10% of the supply, which set most of
       the start-up figure.
     - medium
     - xnbig is cascoded and the PMOS mirror is 24 um / 6 um. Both the reference current and
       vblo move under 1% over the last 10% of the supply at each corner.
     - rows ``reference_line`` and ``vblo_line`` (``linesense`` bench); row ``startup``
   * - R3
     - The drawn core needed locked limits before it landed.
     - medium
     - As D12.
     - ``signoff run signoff/fold_core.toml``
   * - R4
     - The review table described a near-sine gate drive, the README said the kit had no
       inductor, and the LO buffer testbench fed vblo from a behavioural source.
     - low
     - The D14 row describes the rounded pulse, the README says the kit has inductor PCells but
       no ngspice inductor model, and the testbench instantiates fold_bias.
     - ``lobuf`` bench in ``make crossings``
   * - R5
     - The core configuration's gain row could never pass, because the undrawn blocks would be
       listed cells with no layout, or unknown subcircuits.
     - high
     - The core configuration lists fold_core alone, and the conversion deck includes the
       undrawn blocks itself.
     - row ``gain_corners`` in ``signoff run signoff/fold_core.toml``
   * - R6
     - Delisting fold_gm and fold_quad would break the core's LVS and the model's block runs.
     - medium
     - Both stay listed in the mixer's configuration, and the core's schematic entry names
       their files beside its own.
     - ``lvs`` in ``signoff run signoff/fold_core.toml``; the model's block runs of fold_gm and
       fold_quad
   * - R7
     - A short buffer transient sees vblo 20 to 30 mV high after the LO starts, 0.3 to 1 dB of
       model gain error.
     - medium
     - The model and agreement benches run the conversion deck themselves and take lop, lon and
       the unit threshold from that run over 100 to 300 ns, the interval of the transistor gain.
     - row ``model_agreement``
   * - R8
     - A memoryless cascade gives equal intermodulation products, 0.7 dB optimistic at tt.
     - risk
     - The model carries the second-order currents of fold_gm and of the switches through the
       common-mode network at the beat and sum frequencies and reports the worse product. Most
       of the 1.4 dB, and of the 5.6 dB seen later at tt, came from the two-tone bench itself,
       which read its products while the gain was still settling (``doc/failures.md``). Read
       from 200 ns, the transistor products lie within 0.6 dB of each other at every end.
     - row ``iip3``; ``twotone`` prints ``iip3_low_dbm`` and ``iip3_high_dbm``
   * - R9
     - The model fed eq. 4.1 only the LO buffer's noise. Each switch carries the quad's mean
       current (0.7 uA at tt), so its own gate-referred flicker was missing.
     - low
     - The model adds each switch's gate-referred flicker density, from .noise of a quad unit
       at the quad's mean current, to eq. 4.1, and the error budget lists every flicker
       source's share at 10 kHz.
     - rows ``noise_figure`` and ``noise_typical``; ``tests/test_model.py``;
       ``doc/error_budget.md``
   * - R10
     - Direct conversion needs IIP2, and no row or record gave it (37.8 to 60.3 dBm over six
       mismatch samples at tt).
     - risk
     - The two-tone deck's 2 MHz beat gives IIP2 over 20 mismatch samples at tt, for the
       single mixer and for the I/Q pair. The model does not compute IIP2 yet.
     - ``make iip2`` and ``make iq-iip2`` (``review/iip2.toml``, ``review/iq.toml``)
   * - R11
     - The plan routed lo90 the wrong way, so Q would have led I for RF above the LO and every
       image-rejection row would read about -46 dB.
     - high
     - lo90 connects yp to ifqn and lo270 yp to ifqp, so Q lags I. The I/Q measure has
       known-answer tests in both orders, and a swapped sign fails.
     - rows ``iq_image_rejection`` and ``iq_image_rejection_mismatch``;
       ``tests/test_quadrature.py``; planted fault ``tests/faults/octet_quadrature_swap.patch``;
       ``make iq-image`` (RF at the image, 2.39 GHz)
   * - R12
     - Full-width switches and squarers put the I/Q pair at about 3.5 mW at tt and 4.4 mW at ff.
     - high
     - Each switch is half the single quad's width, the CML divider needs no squarer, and the
       power bench gives each block its own supply.
     - row ``iq_power``
   * - R13
     - A clocked CMOS latch cannot pass data in 101 ps at ss, 1.08 V, 125 C.
     - high
     - CML latches with rppd loads and tails copied from the reference, clocked by the
       AC-coupled 2 x LO sine, and CMOS restorers after them.
     - ``benches/divider.sp`` at ss, 1.08 V, 125 C and -40 C; row ``iq_divider``
   * - R14
     - A start-up transient with the 4.8 GHz LO and the RF running would take CI past 30
       minutes.
     - medium
     - The start-up bench splits into supply ramps with LO and RF quiet, and a run from the
       operating point in which the LO ramps in over 30 ns, so no part holds a 4.8 GHz LO for
       microseconds. The I/Q configuration took about 12 minutes on 8 cores, its planted fault
       included.
     - row ``iq_startup``; CI time in the README
   * - R15
     - Drawing fold_bias and fold_lobuf would lose the device vectors that the startup,
       linesense and stability benches read.
     - high
     - The I/Q benches read nets only, and fold_bias brings nbias out as a port, where the
       stability bench now injects its current. The single mixer's startup, linesense and
       stability benches still read device vectors of fold_bias, and are to be rewritten
       before it is drawn.
     - not covered yet: the single mixer's startup, linesense and stability benches
   * - R16
     - The first divider divided at -6 dBm only up to 4.2 GHz at ss_cold, its best sensitivity
       below 3 GHz, because 3.2 kohm loads against about 30 fF took most of the 101 ps half
       period; at 4.96 GHz the gain at 2.48 GHz collapsed (flatness 8.3 dB).
     - high
     - Shared-tail CML latches with 2.2 kohm loads, restorer inputs of about 3 fF in their R C.
       Both -6 dBm points and 4.0 GHz divide at every corner and flatness is 1.33 dB at ss_cold,
       but 6.0 GHz fails at ss_cold and at ss, 1.08 V, 125 C, where the restorers do not toggle
       at 3 GHz, and 4.96 GHz at -6 dBm gives 41.7% duty at ss_cold.
     - rows ``iq_divider`` (pending at the slow corners) and ``iq_flatness``;
       ``make divider-curve``
   * - R17
     - Each latch tail was clocked by one side of the 2 x LO, so the source's imbalance became
       I/Q phase error (about 30 dB image rejection with an ordinary balun).
     - high
     - The track and hold clock devices of each latch share one source node, so the latches
       switch where the difference crosses. With 0.5 dB and 3 degrees of imbalance the image
       rejection is 50.3, 41.3 and 47.6 dB at tt, ss_cold and ff_hot (29 to 41 dB before).
     - row ``iq_source_balance``; planted fault ``tests/faults/octet_quadrature_swap.patch``
       aimed at it
   * - R18
     - lo0 = (not ib) and (not q) with ib and q from separate restorers was open for 75% less
       their duty, so the gates overlapped by 12 ps at ss_cold.
     - high
     - Each restorer senses one latch pair with two crossed amplifiers whose outputs cross
       within 2 ps at tt and ff_hot. Form b gates on those complements, gates on falling edges
       alone and NOR gates were tried (``doc/failures.md``). The gates on inverted inputs were
       kept: all four windows agree within 0.01% at every end and the gain and image rejection
       hold everywhere, but the 125 C ends still overlap by 1.8 to 6.5 ps.
     - row ``iq_gap`` (pending); ``iq_conversion`` prints the least and largest window
   * - R19
     - The windows spread from 17.9 to 21.7% over 20 mismatch samples and the image rejection
       fell to 21.8 dB.
     - high
     - A short LO-path bench prints each window's width and centre, and ``make lo-windows``
       gives their spread over 20 samples against the 0.6 and 0.8 ps budgets. The second form
       is still far over them (width sigma about 6 ps), set by the mismatch between each
       restorer's two amplifiers; three of 20 samples read under 30 dB (worst 20.6 dB).
     - row ``iq_image_rejection_mismatch`` (pending); ``benches/lo_windows.sp``;
       ``make lo-windows``
   * - R20
     - The LO path took twice its power: 4.24 mW at tt and 5.10 mW at ff.
     - medium
     - Three cuts of the LO path's loads were measured (``doc/failures.md``). The kept cut takes
       4.78 mW at tt and 5.72 mW at ff; the cheaper ones lose the windows at ss_cold. The power
       bench prints each block's share.
     - row ``iq_power`` (pending, with the shares at ff)
   * - R21
     - Crest windows need a gate bias under vss at the hot ends.
     - high
     - Form a was set aside, as the plan records; no crest driver was built.
     - none needed
   * - R22
     - The drivers' power share was half the measured one.
     - high
     - The power bench gives the gates their own supply: 1.51 mW at tt and 1.60 mW at ff.
     - row ``iq_power``
   * - R23
     - A 0.15 mW clock amplifier cannot drive the latch tails at 5 GHz, and a long tail gives
       about 8 dB of common-mode rejection.
     - high
     - No clock amplifier: shared-tail steering with a short tail device. Its common-mode
       rejection at 4.8 GHz is only 3.9 dB at tt and 6.0 dB at ss_cold (the clock devices'
       gate-source swing under a differential input against that under a common one), but the
       crossing follows the difference: with the source 0.5 dB and 3 degrees out of balance q
       moves from 90.0 to 89.7 degrees after i at tt and to 90.2 degrees at ss_cold.
     - row ``iq_source_balance``; ``benches/divider.sp`` prints the rejection
   * - R24
     - The restorers' input belongs to the latch's load.
     - medium
     - Restorer pairs of 1.5 um (about 3 fF on each latch output); the latch loads were chosen
       with that input in place.
     - row ``iq_divider``; ``make divider-curve``
   * - R25
     - The I/Q configuration's budget did not fit 8 minutes with its fault, and the flatness
       deck ran three tones over its 2 minute limit.
     - medium
     - Flatness runs one deck a tone inside one command bench, the mismatch and imbalance rows
       read one 20 MHz IF period (checked against the 10 MHz read within 0.9 dB), and the
       planted fault reruns only the three source-balance runs.
     - CI time in the README
   * - R26
     - A clamp header copied from pgate would put a few hundred pF on the reference's loop
       and stretch its start-up to about 9 us at ss_cold.
     - high
     - The header's gate comes from a PMOS diode of its own length and finger width beside it,
       fed by three copies of the reference's diode unit from nbias. pgate and fold_bias's ports
       are unchanged. The start-up bench also waits for vgm and hgate on the fast ramp, and
       reads 0.61 to 0.80 us at the three corners.
     - rows ``startup``, ``reference_live``, ``stability_reference``; ``iq_startup``
   * - R27
     - A header at the reference's density would drop 75 to 135 mV in triode at the weak ends,
       so the noise figure would stay over the 12 dB target.
     - high
     - The header is 1200 um by 0.3 um, 26.7 times its diode, near weak inversion; the inverter
       is 2.5 times wider and Cin grew to 3.5 pF, so k_in holds at 0.74 to 0.82. gm k_in^2 at
       the 125 C ends is at least 0.97 of tt's on the extracted core. The header still drops
       84 mV at ss, 1.08 V, -40 C, where gm k_in^2 is 0.83 of tt's. The noise figure runs
       7.8 to 11.0 dB over the ends (13.7 dB worst before), 3.1 dB of spread against 3 dB.
     - rows ``noise_figure`` and ``gain_corners``; ``make clamp``
   * - R28
     - The model's DC sweep of fold_gm with the header inside would pin the PMOS current and
       miss the supply path of the intermodulation.
     - medium
     - fold_gm is swept with its vdd pin held at vgm's level and stepped as a third terminal,
       with its supply-pin current fitted too; both inverters' second-order supply currents
       reach vgm through its impedance from a common-mode AC run of the core (about 200 ohm at
       the 2 MHz beat at tt). The model reads -7.5 dBm and the two-tone -8.1 dBm at the new
       worst end, ss, 1.08 V, 125 C.
     - row ``iip3``; ``tests/test_model.py``; ``make iip3-ends`` and row ``iip3_transistors``
   * - R29
     - The reference's current rises about 17% from tt to ff with the bcs rppd, so a clamp that
       follows it cannot hold the pair's power at ff within 10% of tt.
     - medium
     - Target set at 20%. It is missed: the pair draws 22.3% more at ff than at tt (1.09
       against 0.89 mW, clamp bench, extracted core). A 0.6 um header gave 20.6% and a 1.0 um
       one 20.1% on the schematic, but the 0.3 um header was kept (``doc/failures.md``).
       It was kept for the transient time of its fingers, which the merged netlist has since
       removed; a 0.6 um header was not redrawn.
     - ``make clamp``; row ``power``
   * - R30
     - fold_core_iq uses fold_gm at vdd, so a wider inverter without the clamp would run
       unclamped at 5.5 to 8.8 mW.
     - medium
     - The clamp is its own cell, fold_clamp, in both cores, and both retuned their tuning
       capacitors (147 and 153 fF). The I/Q core's share at ff is 1.07 mW (1.86 before).
     - I/Q rows, ``iq_power``
   * - R31
     - The I/Q two-tone runs read their products during the IF's settling.
     - high
     - The two-tone deck runs to 800 ns and each figure is read from 200 to 700 ns and from
       300 to 800 ns, and fails unless the two agree within 1 dB. IIP3 agrees: with the clamp
       -1.6 dBm at tt (windows within 0.1 dB, high-side products 0.9 to 1.0 dB worse than
       low-side) and -6.1 dBm at ss, 1.08 V, 125 C (windows within 0.03 dB). IIP2 does not: in every sample the 2 MHz beat lies within the floor of
       the bins around it (fourth- and fifth-order products), so it stands as not measured,
       bounded at 39.6 dBm or more (run before the clamp, not rerun). The conversion's image
       rejection read 67.6 dB from 20 ns and 82.3 dB from 200 ns at tt before the clamp.
     - ``make iq-iip3``, ``make iq-iip2``, ``make iq-settling``
   * - R32
     - At 1.32 V and -40 C the start-up device never turned off, so Iref followed the supply.
     - medium
     - xsense and xstart are 2 um wide; xstart ends at least 0.53 V under threshold.
     - rows ``startup_ends``, ``startup_released``, ``reference_line``
