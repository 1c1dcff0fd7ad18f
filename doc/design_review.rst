Design review findings
======================

The plan of dac6 was reviewed before any design work (R1 to R9), once the sizing, the placements and the gradient analysis had been built (R10 and R11), and once the core had been laid out and simulated apart from the project (R12 to R17). Each finding below gives the case that failed, how severe it was, what was changed in the plan (or why nothing was), and the test or run that covers it. A covering test marked *not built yet* belongs to a later part and is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The mirror-instead-of-rotate fault changes only the circ2 orbits, but CI placed and signed off only the hex core, so nothing built in CI moved.
     - high
     - Every build places all four patterns. The fault runs ``guidearray prove`` over every circ2 orbit and ``guidearray gradient --check`` on the circ2 placement.
     - Faults ``rotation_drop_prove`` and ``rotation_drop_gradient`` of ``signoff/dac6.toml``, and the tests in ``tests/test_proof.py`` and ``tests/test_gradient.py`` that the clean circ2 placement proves and passes the check. The fault fails 56 of the 64 circ2 orbits, because the eight diagonal orbits are alike under both rules.
   * - R2
     - The gradient faults could only move ``gradient_inl``, a stretch row, which gates nothing, so a planted fault could never be caught.
     - high
     - ``guidearray gradient --check`` fails above the specification's 0.05 LSB and is the gate of both gradient faults. The stretch row stays and is printed.
     - Faults ``rotation_drop_gradient`` and ``centroid_swap``, and the ``--check`` cases at 0.049 and 0.051 LSB in ``tests/test_gradient.py``.
   * - R3
     - At ``ss`` the kit's load is about a fifth above its nominal value, so ``OUTP`` falls to about 0.86 V at full scale and the on switch, with its gate at ``VDD``, keeps at most about 80 mV of saturation margin (2 mV at the fast-transistor, high-resistor crossing). The headroom table of the sizing report gives the load and the full-scale ``OUTP`` at every corner and crossing.
     - high
     - The switch may enter triode at full scale. The segment and the cascode keep 100 mV of margin at every corner and crossing, and the sizing evaluates the kit's resistor at each corner.
     - The rows ``unit_current`` and ``unit_rout`` on the extracted ``unit_slice``, with ``OUTP`` at the lowest full-scale level of the sizing, the headroom table of the sizing report at every corner and crossing, and the run of the static bench at the four crossings, outside CI (Static linearity of dac6_core, section Crossings).
   * - R4
     - The kit's threshold mismatch grows faster than the plain Pelgrom law as W and L shrink. A unit of three narrow segments sized by the law spreads 6.9 %, which gives 72 % INL yield.
     - high
     - ``guidearray size`` sizes the segment, not the unit, for the pattern's segment count. It predicts the spread of one segment from the mismatch measured at each fitted geometry (interpolated in W and L, at the segment's gm/ID at each corner and crossing), and takes the unit spread as that divided by the square root of the segment count. A Monte Carlo of 200 units of that many parallel segments, with the kit's mismatch models, checks the prediction of the chosen segment at ``tt`` and at the cold fast corner (``ff``, -40 C).
     - The Monte Carlo check of the sizing report at ``tt`` and at ``ff`` (-40 C), and the test in ``tests/test_sizing.py`` that a narrower segment of the same area is predicted to spread more.
   * - R5
     - About 240 static sweeps at 19 s each with one operating point per code come to about 84 core-minutes, over the 60-minute limit on 2 cores.
     - high
     - Benches are budgeted in core-minutes. The static bench sweeps all 64 codes in one DC sweep or one short transient, under 8 s a run. A whole CI run is timed on 2 cores.
     - The timed CI run on 2 cores and the benchmark of static runs, ``tests/speed_static.py`` (Static linearity of dac6_core, section Run time). One run takes 5.2 to 5.7 s, under the 8 s of this fix and the 12 s of the later plan, since the deck leaves ngspice's HSPICE compatibility mode before its sweep (``tests/test_static_sweep.py``), and a clean clone of commit b7f3db6 pinned to 2 cores ran CI in 1,639 s.
   * - R6
     - Magic lists source and drain in no fixed order, and the cascode source is on the unit net too, so a segment found by its drain net could be missed or the cascode gate could be moved instead.
     - medium
     - A segment is a device with its gate on the bias net, one diffusion on a unit net and the other on ``VSS``, in either order. The bench fails unless it finds exactly the pattern's segment count for every unit and for the reference.
     - ``guidearray/segments.py`` finds the segments this way, and its tests in ``tests/test_segments.py`` include source and drain exchanged, a cascode on a unit net, and a unit with one segment too few or too many. A test extracts a 7-unit hex array flat with Magic and finds three segments in every unit and in the reference, and on signoff's extraction of ``cs_array_hex`` (``signoff extract``, run once outside CI on commit e2d18ac) it finds three in each of the 63 units and in the reference. ``tests/test_gradient_bench.py`` moves the gates of one unit of a netlist in the extracted form by 5 mV in ngspice and finds its current changed by the gm/ID of its own segments, and the gradient bench finds three segments in each unit of the extracted core.
   * - R7
     - In the hex array about 17 segments share one column near the centre, each with its own drain track, so the tracks set a pitch of about 5.5 um and the core comes to about 15,700 um2 rather than 9,000 um2.
     - medium
     - The placer takes the pitch as the larger of the segment cell and the track demand, from the kit's metal pitches, and the sizing report prints both. The area budget was redone.
     - The pitch tests in ``tests/test_patterns.py``, where the tracks and where the cell dominate, the test that only active segments are counted as tracks (a reference segment ties its drain to the bias rail), the drawn arrays of every pattern at the placer's pitch with no track or via closer than the kit's spacing (``tests/test_cs_array.py``), the refusal of a pitch one step under the track demand, and the ``core_area`` row, met at 17,017 um2 in the CI run of commit 5c7371b.
   * - R8
     - A plain law fitted over 1 to 8 um squares gives A_VT 29 % above the model's value, and the kit has no current-factor term to compare A_beta with, so the planned cross-check could not pass.
     - medium
     - The measured spread is compared at each geometry with the kit's full expression, every mismatch term of the model text propagated at one sigma through the same extraction. Segment-sized devices are part of the fit. The kit's ``toxe`` term moves the current factor, so A_beta is about 1.5 % um and not zero. That comparison is kept as a listed miss, and the current-factor spread is compared with the kit's propagated expression instead.
     - The tests of ``guidearray mismatch`` in ``tests/test_mismatch.py``.
   * - R9
     - A 30 % shorter L makes a unit at most 41 % strong, which gives a DNL of about 0.4 LSB, inside the 0.5 LSB bound, so ``dnl_yield`` is expected to miss the L-cut fault.
     - known weakness
     - None in the design, which is not made weaker to catch a fault. LVS is the catch, and a miss of the DNL entry is listed with the measured DNL.
     - Fault ``unit_l_cut``, which LVS of ``cs_array_hex`` catches on the merged device of unit 0 (L 1.05 um in the layout against 1.5 um). Its ``dnl_yield`` half is the fault entry ``unit_l_cut_dnl``, whose miss is listed in ``signoff/pending`` (see R16).
   * - R10
     - The analysis turned a threshold shift into a current with gm/ID alone. The hex rotations cancel that first-order part, so what is left is the curvature of the segment current acting on the spread of the shifts inside each orbit. A schematic run of the hex array gave 0.0109 LSB where the analysis gave 0.0077 LSB. The core's gradient bench moves all segments of a unit by the unit's mean shift, so it sees less than the device does.
     - medium
     - ``guidearray gradient`` takes the segment's own curve of drain current against gate voltage from the sizing and evaluates every segment on it. The per-segment mode is the physical figure and the one ``--check`` judges. The per-unit mode shifts every segment of a unit by the unit's mean, as the bench will, and is the figure the bench is compared with. ``--gm-id`` stays as a first-order model.
     - ``test_whole_array_agrees_with_ngspice`` in ``tests/test_gradient.py``, a schematic ngspice run of the whole array of every pattern, which the per-segment figure must match within 10 %, and the closed-form cases of both modes on an exponential curve. The gradient bench of the extracted core against the per-unit mode at tt (Static linearity of dac6_core, section Gradient).
   * - R11
     - With the loads beside the array the core is about 123 um by 162 um, or 19,900 um2, only 0.5 % inside the 20,000 um2 limit.
     - medium
     - The loads and the bias are placed below the switch row, across the width of the array, which gives about 17,100 um2. The area budget is kept as a floorplan of widths and heights, and the channel's trunk count and the drain-track pitch remain the levers below that.
     - The ``core_area`` row, met at 17,017 um2 in the CI run of commit 5c7371b, and the band-by-band area in the report Core dac6_core.
   * - R12
     - The drives cross the bias block on met4, so the 64-sample sine of the extracted core gave 39.4 dBc against 42 dBc. The drives couple 6.0 fF into ``IREF`` and 20.9 fF into ``VCAS``, and the kick on the segment gate line outlives the next sample.
     - high
     - The drives and the switch gates never cross ``IREF``, ``VCAS`` or the bias block without a grounded shield between them, and the decoupling holds the kick of a full-scale step below 0.05 LSB at the next sample. A kick bench holds both outputs fixed and reads their differential current.
     - The ``sfdr`` row at tt, ss and ff and the bias excursion rows of the sine bench (not built yet).
   * - R13
     - The core extracted with resistance has 33,600 resistors and 21,000 capacitors. Its static sweep took 47 to 61 s and its 12 ns transient never finished, so the 240 static runs did not fit CI. A ``d_lut`` decoder in a DC sweep costs a full operating point per code.
     - high
     - The core is extracted with capacitance only, ``set skywaterpdk`` is passed through signoff's init (it leaves the static currents unchanged bit for bit, and with the kit's combined models it saves no measurable time), and the static bench drives the core with behavioural sources typed out from the placement's sequence. The comparison of the two extractions is rerun whenever the core's wiring changes.
     - ``parasitics = "c"`` on ``dac6_core`` in ``signoff/dac6.toml``, the comparison of the two extractions by ``tests/compare_extractions.py`` and the benchmark by ``tests/speed_static.py`` (Static linearity of dac6_core, sections Extraction and Run time). The static run took about 25 s while ngspice's HSPICE compatibility mode solved every code from the starting guess, and takes 5.2 to 5.7 s since the deck leaves that mode before its sweep.
   * - R14
     - The whole ``dac6`` extracted with resistance would meet the same collapse of the time step as the core.
     - high
     - ``dac6`` is extracted with capacitance only too, and the decoder's own wiring resistance is signed off by its block configuration.
     - The ``dac6`` cell entry and the decoder's sign-off run in CI (not built yet).
   * - R15
     - The CI budget left out the code ramp of the extracted ``dac6`` and the decoder's own sign-off.
     - medium
     - Both are in the budget, which is kept in core-minutes, and signoff runs benches side by side.
     - One whole CI run timed on 2 cores after each issue that adds a bench (Static linearity of dac6_core, section Run time).
   * - R16
     - A unit 41 % too strong gives a DNL of about 0.40 LSB, and every other step is within about 0.06 LSB, so every sample passes 0.5 LSB and ``dnl_yield`` cannot catch the L-cut fault.
     - known weakness
     - None in the design, which is not made weaker to catch a fault, and the fault is not swapped for one that is caught. The entry stays, and its miss is listed with the measured DNL.
     - The fault entries ``unit_l_cut`` (LVS of ``cs_array_hex``) and ``unit_l_cut_dnl`` (``dnl_yield`` of the core), whose miss is listed in ``signoff/pending``.
   * - R17
     - The units are topologically alike, so LVS passes a core whose drives are exchanged, and the gradient bench would give each unit the offsets of another place.
     - medium
     - ``drive_swap`` is a planted fault caught by ``guidearray drivecheck`` on the drawn core, and the drive check has a hand-drawn case of two exchanged units.
     - The fault entry ``drive_swap``, whose command signoff runs on the clean core too, so every sign-off run checks the drives, and ``tests/test_drivecheck.py``.
