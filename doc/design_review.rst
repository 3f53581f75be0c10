Design review
=============

The architecture was reviewed before design work by reviewers who had only the
requirements and the plan. Each finding below was worked by hand as a concrete
case. The table gives the fix that went into the circuit and the bench row that
covers it. A second review of the plan added cases S1 to S4, which are listed
after the first table with their state.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - The common-emitter converter device (T10) with its emitter near ground
       sat above the 1.5 V collector-emitter limit at 2.625 V, and more on the
       negative lobe of a large pulse.
     - T10 is biased apart from the input node by a replica and has its own
       coupling capacitor. A cascode (T10c) on the common-base bias line takes
       the collector swing, so T10 stays near 0.7 V and the cascode matches T9.
       The loads share a common-mode resistor that drops about 0.5 V, and the
       common base sits two VBE up, so the emitters hold their level over
       temperature.
     - ``vce_limit`` (active, 2.625 V, every corner);
       ``vce_at_compression``
   * - R2
     - serious
     - The gain budget gave Sds21 of 0 dB before peaking, and a 10 GHz
       degeneration zero pushed it over the 0 dB limit.
     - Converter gain +3 dB (35 ohm loads). The degeneration is 173 ohm with
       38 fF, which puts the zero near 24 GHz rather than 15 GHz, because the
       response already rises by 0.3 dB across the band at tt.
     - ``sds21_min``, ``sds21_max`` (sparam, 3 corners by 3 temperatures)
   * - R3
     - serious
     - The budget ignored 28.5 ohm of emitter resistance per emitter and the
       2.25 mA high-injection knee.
     - Two emitters for the quad and lower pair, four for the converter,
       six for the followers.
     - ``sds21_min``; ``emitter_current`` (project row)
   * - R4
     - moderate
     - At 2 mA a branch the converter was fully modulated by the burst and cut
       off at -5 dBm.
     - 4 mA a branch.
     - ``pulse_correlation``; ``input_p1db`` (stretch)
   * - R5
     - serious
     - A rail-to-rail drive of the threshold pair reverse-biased the off
       junction beyond BVEBO.
     - The pair's driven base swings a few hundred millivolts about a fixed
       level set by dividers on the switched rail.
     - ``reverse_vbe_active`` (project row)
   * - R6
     - serious
     - Clamping bases while emitters kept their charge left up to 1.8 V of
       reverse VEB after each burst.
     - Outputs, quad emitters, lower-pair emitters and converter emitter
       nodes are clamped by the same ``pd`` line as the bases.
     - ``reverse_vbe_powerdown`` (project row); ``powerdown_bases_low``
   * - R7
     - moderate
     - The slow-corner level table left out the bond-wire drop and the signal
       swing, so the lower-pair tails saturated on each lobe.
     - The lower-pair bias blends a 1.3 VBE multiplier with 0.35 of the
       switched rail, which holds it near 1.5 V at every corner, so the tails
       keep their headroom when cold.
     - ``pulse_correlation`` and ``function`` at slow
   * - R8
     - serious
     - Shunting IREF to ground in power-down still drew its current from a
       real reference on VDDA.
     - IREF is opened by a series switch. The benches feed it from an
       sg13_hv_pmos mirror on VDDA, counted in the supply current.
     - ``powerdown_current``
   * - R9
     - moderate
     - The header for the loads needed a gate of several picofarads that a
       lone level shifter could not swing in time.
     - Tapered driver. Measured leakage of sg13_hv_pmos was far below the
       estimate, so every collector load now sits on the switched rail
       (see S2).
     - ``wake_up``; ``powerdown_current``
   * - R10
     - moderate
     - cap_cmim has no bottom-plate terminal, so coupling and peaking
       capacitors were simulated without their substrate capacitance.
     - Each schematic adds 7 aF/um² of bottom-plate capacitance by hand.
     - ``s11``, ``sds21_min``, ``sds21_max``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - ID
     - Failing case
     - State
     - Covered by
   * - S1
     - MUTE released on a clock count can switch the quad inside an impulse,
       and POL may not have been latched since the request.
     - Fixed in the controller. MUTE is released only at a strobe edge
       after the wake count, with POL latched at the same or an earlier
       strobe edge, and is asserted at a strobe edge one slot before EN
       falls.
     - ``controller_bench`` (logic bench around the model); ``ctrl_burst``
       rows (synthesised controller on transistors, every corner)
   * - S2
     - At wake-up the followers (collectors on VDDA) conduct with VCE near
       2.6 V while their bases and outputs rise from 0 V.
     - Fixed. Every collector load, the followers and the beta helper
       included, is on the switched rail, and capacitors to the rail lift
       the common-base bias, the threshold reference and the quad drive with
       it, so collectors and bases rise together.
     - ``vce_at_wakeup`` (project row, from the EN edge on)
   * - S3
     - An attenuator fed from VDDA into a clamped base draws static current in
       power-down, depending on POL and MUTE.
     - Fixed. The threshold switch's dividers hang from the switched rail,
       which is 0 V in power-down.
     - ``powerdown_current``, taken as the worst of the four POL and MUTE
       states
   * - S4
     - Strobe has no timing contract, so a polarity latched late reaches the
       quad during the next impulse.
     - Fixed in the controller. POL is latched only at a strobe edge, the
       strobe-marked clock edge sits 1.25 ns after each impulse centre, and
       the controller's outputs come straight from registers.
     - ``pol_delay`` (project row); ``controller_bench``; ``ctrl_burst``
       rows

Review of release 0.1
---------------------

The netlists and runs of release 0.1 were reviewed at every corner and at
crossings of the ranges. Each finding below is repaired at its cause and kept
as a row or a run.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - State
     - Covered by
   * - V1
     - serious
     - The POL switch, an sg13_hv_nmos gated from VDDD, reached about
       11 kohm at slow, 85 °C and 1.08 V, so the quad drive was 124 mV with
       POL = 1 against 257 mV with POL = 0 and Sds21 differed by 2.5 dB
       between the states.
     - Fixed. POL is shifted onto the switched rail and drives the polarity
       divider through a resistor from a rail inverter, so the drive is a
       ratio of the rail times the tail current in the 460 ohm loads.
     - ``quad_drive_min_mv`` and ``state_gain_difference_db`` (project rows,
       sparam, every corner at -40, 27 and 85 °C); ``pol_delay``
   * - V2
     - serious
     - EN low for 2 ns and high again made the beta helper conduct at
       2.66 V collector-emitter.
     - Fixed. EN low opens the header and drains the switched rail while
       the tails still run, so every emitter follows its base down, and the
       clamps close only once the rail is below about 0.5 V. A diode replaces
       the reference's series resistor, and the wake-up kick resets within the
       pd edge. A scan of EN pulses of 4.5 to 6.5 ns still stops the simulator
       during the drain, and is listed.
     - ``vce_at_reenable``, ``veb_at_reenable`` and ``wake_after_reenable``
       (project rows, reenable bench, EN low for 0.5, 2, 7 and 52 ns,
       2.625 V, every corner)
   * - V3
     - moderate
     - The gain was lowest cold (-5.35 dB at fast, 2.375 V and -40 °C),
       because the converter's loads and match resistors and the tails'
       emitter resistors were rsil.
     - Fixed. Those resistors are rppd, and the converter loads were raised
       to 38.5 ohm, so every corner and temperature on the schematic lies
       between -4.2 and -3.0 dB.
     - ``sds21_min``, ``sds21_max``; the crossings run (``doc/crossings.md``)
   * - V4
     - moderate
     - The mute row read -145 dB without mismatch and -17.7 dB with it.
     - Fixed. The quad's emitters are degenerated and each device is split
       into two halves, which lowers the offset current of its area
       mismatch. The worst sample is about 30 dB down.
     - ``mute_depth`` (project row, 20 fixed-seed samples at every corner)
   * - V5
     - minor
     - Each deck included the kit's standard cells by one machine's absolute
       path.
     - Fixed. The decks leave the kit's cells to signoff.
     - Read in review
   * - V6
     - moderate
     - The POL setup and hold time around an impulse is not characterised.
     - Characterised. A scan moves one POL edge, rising and falling, across
       each impulse from a 2 ns lead to a 1 ns lag in 0.1 ns steps, at every
       corner and at -40 and 85 °C, and gives the setup and hold time of the
       slower edge (worst 0.86 ns setup and -0.04 ns hold). The controller
       marks the clock edge 1.25 ns after each impulse centre, so its POL
       edge reaches the pin well inside that window.
     - ``make pol-window`` (``benches/pol_window.sp``, recorded in
       ``doc/pol_window.md`` and the datasheet); ``pol_delay``;
       ``controller_bench``; ``ctrl_burst`` rows

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - State
     - Covered by
   * - W1
     - serious
     - A strobe only in the gaps left none before the first impulse and none
       after the last, so the first impulse stayed muted, and when the
       request fell after the last impulse MUTE was never asserted and EN
       never fell.
     - Fixed in the controller. The strobe marks every 5 ns slot while the
       clock runs. After two slots without a strobe the controller asserts
       MUTE, and lowers EN if the request has fallen.
     - ``controller_bench`` (logic bench: first and last impulse, a missing
       strobe, the request falling after the last impulse); ``ctrl_burst``
       rows on transistors
   * - W2
     - serious
     - The plan's clamp list left the converter's emitter nodes, behind the
       4 pF input capacitor, charged above clamped bases in power-down.
     - Held since release 0.1, which clamps those nodes and the threshold
       pair's common emitters.
     - ``reverse_vbe_powerdown`` (project row)
   * - W3
     - moderate
     - The model had no MUTE and no power-down term, so a correct controller
       failed its bench or a wrong one passed, and the agreement row held by
       construction.
     - Fixed in the model. It takes EN, MUTE and POL, with quad state +1, -1
       or 0, a wake-up envelope and a decay after EN falls, and its
       parameters come from each block simulated apart.
     - ``model_agreement``; ``controller_bench``
   * - W4
     - moderate
     - The plan's diagram and level table still put the converter loads and
       followers on VDDA, and sized the header for 6.8 mA.
     - Fixed in the plan. The circuit has had every collector load on the
       switched rail since release 0.1, with a 3.2 mm header.
     - Read in review; ``vce_at_wakeup``
   * - W5
     - minor
     - An asynchronous reset in mid-burst cleared the minimum power-down
       counter, so EN rose again 5 to 7.5 ns after falling.
     - Fixed in the controller. The counter's reset value is its full
       count.
     - ``controller_bench`` (reset in mid-burst)

Review of release 0.3
---------------------

The netlists, layouts and runs of release 0.3 were reviewed with the crossings
of the ranges, a supply bench and a scan of EN pulse widths, and the plan
revised after that review was reviewed again (Y1 to Y10). Release 0.4 repairs
the findings whose state says so and lists the rest as open. The figures are from the sign-off run named in the
README unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - State
     - Covered by
   * - X1
     - serious
     - At ss transistors with bcs resistors and capacitors (2.5 V, 85 °C)
       Sds21 was -6.30 dB, below the specification's -6 dB, and the two
       passives crossings spanned -6.30 to -1.27 dB.
     - Repaired. Both converter tails come from rppd replicas fed from the
       switched rail, every converter resistor is rppd, T9, T10 and the lower
       pair have twice the emitters, and the quad drive is 0.55 V at tt so
       the degenerated quad switches fully when hot. At passives_low Sds21 is
       now -5.58 dB worst (85 °C), 0.42 dB inside the limit, and passives_high
       reads -1.65 dB highest, against -6.30 and -1.27 dB before. The aim of
       0.5 dB of margin at passives_low is not reached.
     - ``sds21_min``, ``sds21_max``, ``phase_step``, ``s11`` in
       ``signoff/crossings.toml`` (passives_low and passives_high at -40, 27
       and 85 °C)
   * - X2
     - serious
     - EN low for 4.5 to 6.5 ns, rising while the switched rail drained, met
       a bias that was still on and stopped ngspice at tt and slow, and the
       reenable bench covered 0.5, 2, 7 and 52 ns only, while the README and
       the datasheet said that a pulse of any width was safe.
     - Open. Four reenable decks and four rewake decks now cover EN low
       for 0.25, 3.5, 4, 4.5, 5, 5.5, 12 and 52 ns, each rising in a gap and
       0.25 ns before an impulse, at every corner, and no document claims a
       width that no run covers. The 4.5 to 5.5 ns pulses still stop ngspice
       at tt and slow, and a 12 or 52 ns pulse rising near an impulse at
       slow. A power-down latch met these rows but left the sparam and model
       benches without an operating point. A one-shot hold with one DC state
       met them in two versions that differ in one device (reenable_long_near
       with a 50 µm follower, the others with 100 µm, where reenable_long_near
       stopped at tt and slow), but it leaks the muted impulse after the
       controller's EN fall (Z1), so neither is in this release. ``make reenable-scan``
       ran every width from 0.25 to 16 ns at tt, slow and fast. 184 of its
       384 pulses are in runs that stop in the simulator, and every pulse
       that ran met both limits (1.413 V, 0.369 V). The open rows are in
       ``signoff/pending``.
     - ``vce_at_reenable_*``, ``veb_at_reenable_*``,
       ``wake_after_reenable_*``; ``doc/reenable_scan.md``
   * - X3
     - moderate
     - With an ideal reference VDDA ripple reached the differential output at
       -17.2, -15.9 and -19.4 dB (tt, slow, fast, worst near 300 MHz).
     - Repaired at its cause. vcb, which reaches the input through T9's
       emitter, is made quiet against VSSA: a PMOS from the rail whose gate
       lags the rail lifts it at wake-up in place of the 2.5 pF capacitor to
       the rail, and its diode feed is filtered. T9's tail base is fed like
       T10's. The rejection is at least 40.0 dB over
       tt, slow and fast (slow worst), against the 26 dB row.
     - ``psrr_min_db`` (supply bench, every corner)
   * - X4
     - moderate
     - The drawn core carried 5.8 mA on a 1 µm Metal2 line, and no DC path of
       the drawn blocks was sized for its current.
     - Repaired. ``layout/current_density.py`` measures each DC path's drawn
       width and counts its cuts against the SG13G2 Process Specification
       (section 2.15, Maximum Current Densities), and each layout script
       stops before it writes the GDS when a section is over its rule.
       gilbert_core's leads carry up to 6.4 mA and the threshold switch's
       0.95 mA, both at 85 °C with 10% added.
     - ``make gds`` in CI; the check's unit tests
   * - X5
     - minor
     - No row or datasheet figure gave S22.
     - Done. The datasheet's small-signal table gives the highest S22 over
       3.1 to 10.6 GHz in both POL states, with no limit.
     - The datasheet's small-signal table
   * - X6
     - minor
     - Three collector-emitter rows kept under 0.1 V of margin, and the
       flow's figure of zero violations did not say that the global density
       markers are left out.
     - In part. vce_at_wakeup is 1.380 V (0.12 V of margin, was
       1.421 V), the re-enable rows that run are at most 1.413 V (was
       1.445 V), and vce_at_compression is 1.441 V (was 1.424 V), still
       under 0.1 V of margin. The datasheet says beside the flow's
       figure that its global density markers are left to chip fill.
     - ``vce_at_compression``, ``vce_at_wakeup``, ``vce_at_reenable*``; the
       datasheet's controller section

Review of the plan revised after release 0.3
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - State
     - Covered by
   * - Y1
     - serious
     - The plan gave two orders for power-down, and a latch that clears as
       soon as the clamps close would let a wake open them again at once.
       Every power-down passed the helper and the tails through deep
       saturation as the rail fell.
     - Open. The latch that cleared only once the clamps had held, and
       then a one-shot hold, were built and met the reenable and rewake rows
       (the one-shot in two versions, see X2), but neither is in this release
       (see Z1). The one-shot cell shorts the helper's base to its collector
       and takes the bias down once the rail sags, which let reenable_short
       and rewake_short complete.
     - reenable and rewake rows
   * - Y2
     - serious
     - A supply bench whose RFIN source returns to the bench ground reads the
       die moving against that ground as an input, and a reference that
       follows VDDA was also the fixture that X3 had rejected.
     - Done. The RFIN source, the load and the reference's setting current
       return to VSSA, and IREF comes from an sg13_hv_pmos mirror whose diode
       and output sit on the VDDA pin outside the bond wire.
     - ``psrr_min_db`` (supply bench)
   * - Y3
     - moderate
     - Neither a tail current that tracks the loads' resistor kind nor one
       kind for every converter resistor halves the gain's span alone, and
       the plan gave two centres.
     - Done with both routes. Both converter tails come from rppd replicas,
       every converter resistor is rppd, and the centre is -3.5 dB at
       6.5 GHz at tt.
     - ``signoff/crossings.toml``
   * - Y4
     - moderate
     - With VDDD absent the cross-coupled EN shifter had no defined state,
       and no bench ramped either supply.
     - Repaired. Two weak devices rest the shifter on the power-down side
       without VDDD, and the powerup bench ramps VDDA and VDDD in both
       orders, with EN low and high and with VDDD removed while active.
       All ten ramps reach the right state, and the analog supply draws at
       most 0.049 µA (fast), in every mismatch sample too while EN is low or VDDD is absent.
     - ``powerup_current``, ``powerup_wrong_state`` and their mismatch
       rows
   * - Y5
     - moderate
     - A short EN pulse costs the rest of the drain, the clamp delay and a
       wake from the drained state, and a drain longer than the controller's
       10 ns minimum power-down would let MUTE be released while the macro
       still drains.
     - Open (see X2 and Z1). With the one-shot hold the drain and clamp
       took 4.91 ns at worst (slow, 2.375 V), the hold 7.40 to 8.69 ns and the
       wake after a pulse at most 12.4 ns (rewake_short, tt), so the controller's 10 ns
       minimum power-down needs no more cycles. The tree's cell has no hold.
     - ``wake_after_reenable_*``; ``wake_up``; ``ctrl_burst``
   * - Y6
     - moderate
     - With impulses 5 ns apart the wake after a pulse was seen only on a
       5 ns grid.
     - Done. Four rewake decks read the wake after each pulse from a
       6.5 GHz tone's envelope, and the reenable decks keep the stress
       figures.
     - ``wake_after_reenable_short``, ``_window``, ``_long_gap``,
       ``_long_near``
   * - Y7
     - moderate
     - 48 widths in two placements at three corners cost about 22 times the
       burst bench.
     - In part. CI runs four reenable decks and four rewake decks with the
       widths around the drain time, and ``make reenable-scan`` runs every
       width from 0.25 to 16 ns outside CI into ``doc/reenable_scan.md``,
       which holds its first run on this release, failures included.
     - reenable and rewake rows in CI; ``doc/reenable_scan.md``
   * - Y8
     - moderate
     - A printout of widths gated nothing, counted no vias and had no tests.
     - Done. The layout build fails where a path's current exceeds the rule
       for its layer and cut count, and the check has unit tests at the
       limit, at twice the limit and with a missing current.
     - ``make gds`` in CI; ``tests/tools/test_current_density.py``
   * - Y9
     - moderate
     - Once the macro is assembled, the binding rows would still be judged
       with estimated wire loads between blocks.
     - For a later release, which assembles the macro.
     - The macro's own configuration (later release)
   * - Y10
     - minor
     - A shaping stage inside the macro, ahead of the converter, would fail
       the correlation and flat-gain rows when selected.
     - For a later release. No shaping stage is built.
     - A later release

Review of the release 0.4 work
------------------------------

The part of release 0.4 in the tree was reviewed with cases that no bench
covered, and the power-down section of the plan was revised and reviewed again.
The states below are those of this tree.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - State
     - Covered by
   * - Z1
     - serious
     - The power-down latch's loop has a second DC state, which the sparam
       and model benches found at tt and 85 °C and in 13 of 60 mismatch
       samples at fast.
     - Open. A one-shot hold with no loop (commit cbe026d) gives every
       deck of a sign-off run an operating point at every corner and sample
       and met the reenable and rewake rows in two versions (see X2), but the muted impulse after the controller's
       EN fall reaches 0.23 (tt) and 0.33 (fast) of a passed one, and a
       second EN fall as the hold ends reads 1.90 V in the output tails.
       A second one-shot with a minimum on time after each wake met the
       drain and hold rows in schematic runs and the double-fall rows at
       tt and fast, and a short of
       the quad drive while the header is off removed the leak, but the
       sparam bench lost its operating point in mismatch samples at
       fast, the wakes stopped in the beta helper at slow, and the drawn
       short slowed pol_delay to 0.981 ns. Both are in the history; the
       tree keeps the cell without a hold. With the one-tail threshold
       switch of Z3 the first one-shot's leak fell to 0.0010 at tt, but
       ctrl_burst then lost its operating point at fast.
     - ``doc/design-notes.md``; the rows of X2
   * - Z2
     - serious
     - The converter's lift PMOS has its drain junction forward-biased by up
       to 0.81 V while the rail drains.
     - In part. The converter takes railoff, and three small nmos pull vcb,
       T9's emitter and the lift's gate to VSSA while the header is off, so
       no junction of the converter exceeds 0.354 V (0.81 to 0.92 V
       before) and the lift's well stays on the rail. A committed generator
       lists every MOS device. The threshold switch's POL shifter, which
       reached 0.65 V, now has holds on pd and followers during the flip,
       so the powerdown, reenable_short and reenable_long_gap rows are met
       (0.391 V worst). junction_at_powerup stays open at 0.453 V in the
       switch's MUTE inverter when VDDD is lost while active.
     - powerdown, reenable_*, powerup (junction_at_*)
   * - Z3
     - serious
     - A MUTE edge while active puts the balance or polarity tail of the
       threshold switch at up to 1.86 V collector-emitter.
     - Repaired. The balance device shares the polarity pair's tail, which
       is never switched, and MUTE moves the balance device's base from
       below both pair bases to above them. The mute bench read 1.728,
       1.613 and 1.848 V before and 1.332, 1.387 and 1.348 V after (tt,
       slow, fast, 2.625 V), with the mute depth and the quad drive kept
       and the drawn block the same size. A lost VDDD now mutes the switch
       without switching a tail.
     - mute (vce_at_mute, veb_at_mute); ctrl_burst
   * - Z4
     - serious
     - The drain is slowest hot at low supply and the one-shot's hold
       shortest with bcs passives, corners that CI does not run.
     - In part. ``crossings/biphase_crossings.toml`` has slow_hot_low and
       passives_low_hot_low, where an earlier one-shot cell drained in
       5.63 ns and held 7.77 ns. The cell of this tree, which has no hold,
       drains and clamps in 8.32 ns at slow_hot_low (``make crossings``).
     - ``doc/design-notes.md``
   * - Z5
     - moderate
     - The controller could release MUTE while the macro is still held.
     - In part. The longest hold of the one-shot cell (8.69 ns) lies within
       the controller's 10 ns minimum power-down, and the controller bench
       starts a burst right after a minimum-length power-down.
     - ``controller_bench``
   * - Z6
     - moderate
     - EN held high by another supply wakes a macro whose VDDD is absent,
       and losing VDDD while active leaves the macro active.
     - Repaired. EN reaches both inputs of the bias mirror's level shifter
       through two inverters on VDDD, and the shifter's resting devices are
       about ten times stronger. The powerup bench holds EN high from a
       driver on its own supply while VDDD falls in 10 ns and while VDDA
       ramps up with VDDD absent; both ramps end in power-down (24.5 mA at
       tt before), and the macro is powered down 9.0 to 12.3 ns after VDDD
       falls through half its level (tt, slow, fast).
     - powerup (vddd_loss_to_powerdown, vce_at_powerup, veb_at_powerup,
       powerup_wrong_state)
   * - Z7
     - moderate
     - Supply rejection is judged without mismatch.
     - Repaired. psrr_min_db is also judged in the 20 fixed-seed mismatch
       samples of every corner, worst 27.2 dB (slow, sample 13) against
       39.9 dB nominal, so its margin over 26 dB is thin.
     - supply (psrr_min_db_mismatch)
   * - Z8
     - minor
     - Sds21 at passives_low, vce_at_compression and pol_delay keep thin
       margins.
     - In part. pol_delay fell from 0.911 to 0.839 ns with the one-tail
       switch and the POL shifter's followers, and Sds21 at passives_low
       and 85 °C is -5.56 dB, still short of -5.5 dB. vce_at_compression is
       unchanged at 1.441 V, because no repair touched that path.
     - The rows named
