Design review
=============

The plan was reviewed before design work started. The reviewers had no part in it and got only the requirements and the plan, and they worked each case by hand or with small scripts. No circuit was simulated in the review. The table keeps what they found, how the plan was fixed, and the bench or run in this repository that covers each case. A second reading of the plan later added the start-up case at the end. Status notes give the first-cut schematic figure at tt where one exists (runs of ``signoff sim signoff/bamco.toml BENCH --corner tt``).

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - The driver is too weak for four cells. They load each side with 1.2 to 2.0 pF, and 5 mA per side swings only 0.17 to 0.26 V, where the cells need 0.35 to 0.45 V.
     - blocks p1db, gain
     - Budget of 10 to 15 mA per side and at least 0.45 V of swing. The first cut runs 18 mA per side and still reaches only 0.36 V at the driver's own 1 dB compression, so the case is still open (see doc/design_notes.md).
     - Project row ``driver_swing`` (bench ``driver``: driver loaded by the four cells and the combiner) and the ``quiescent`` row.
   * - sg13_lv devices on vdd see more than 1.3 V. A driver pair idles at 1.0 to 1.15 V and cuts off past P1dB, and any lv logic device that is off holds all of vdd.
     - blocks vds_lv
     - The driver pair is sg13_hv, with no cascode. Every logic device on vdd is sg13_hv.
     - Rows ``vds_lv`` (bench ``compress``) and ``vds_lv_switching`` (bench ``states``), which scan every sg13_lv instance at every corner.
   * - An open primary is left undriven during a state change. The switch opens before the bias has come up, and the open tank rings to 3.4 to 5 V. With vddh missing, the same happens in steady state.
     - blocks the 3.3 V limit
     - Make-before-break enable sequence in pa_cell. The cascode gate and replica come up on the first enable edge, and the switch opens on the delayed edge (about 12 ns later). On disable, the switch closes first. vddh must be up before RF.
     - Bench ``states`` (1, 2, 3, 4, 3, 2, 1 in one run) with rows ``vds_hv_switching`` and ``vds_lv_switching``. The vddh-after-vddpa crossing is still to be run outside CI.
   * - State-1 gain at ss_hot has no margin. A (vdd - Vgs)/R reference loses current when hot, and one cell sits 3 to 8 dB below four.
     - risks gain
     - Constant-gm reference (pa_bias) with start-up, and a replica of the whole stack in each cell. The first cut reaches 8.1 dB in state 1 at tt against 13 dB, so the gain row is still open.
     - Row ``gain`` (bench ``smallsig``) at every corner, and row ``startup``.
   * - Stagger tuning costs more than planned. 1.8 GHz sits 0.8 dB down at nominal and 1.2 dB down at cap_bcs.
     - risks band
     - Secondary about 0.9 nH, loop resonance 1.65 to 1.75 GHz, and the Z-parameter script run at cap_bcs and cap_wcs. The script meets 0.74 dB at cap_bcs with voltage-limited cells. On transistors the band row misses (1.33 dB at tt), because the cells are not voltage-limited at the fixed drive.
     - Row ``band`` (bench ``band``) at every corner. ``python3 -m bamco.combiner`` and its tests, and bench ``combiner`` at the cap corners.
   * - CI time. Five corners, the model bench, ten mismatch samples and faults that rerun compress add up to about 200 core-minutes.
     - misses the CI aim
     - The fault is aimed at an AC bench. Drive levels are placed around the predicted compression point. The solver runs with the default reltol.
     - CPU per bench and CI wall time are recorded in README.md.
   * - A probed net is not labelled. Under a layout fault, signoff reaches only labelled nets. A maximum printed with its sign can also meet a max row by being negative.
     - blocks the faults check, risks vds_hv
     - Every net that the stress scan probes is a named net of pa_cell (benches/probes.inc), ready to be labelled. Every maximum is printed as a magnitude.
     - tests/test_stress.py and tests/test_measure.py use maxima of both signs. The labels come with the pa_cell layout.
   * - The drawn cell's configuration. A kind-analog configuration that includes the locked file is refused.
     - blocks drc, lvs
     - signoff/pa_cell.toml, of kind analog, with its own corners and no locked limits.
     - Comes with the pa_cell layout (listed in signoff/pending).
   * - Fixed drive levels across corners. Input P1dB spreads about 4 dB, so fixed levels bias P1dB or never compress.
     - costs margin
     - Each deck predicts its levels from its own small-signal gain. A run that never compresses fails.
     - tests/test_measure.py has a known compression curve and one that never compresses.
   * - Switch overdrive at high vdd and low vddh. At 1.6 V and 2.85 V the switch rises to about 35 ohm.
     - risks backoff
     - vddh at least vdd + 1.45 V, with the switch sized at that pairing.
     - Project row ``switch_on_resistance`` (bench ``cell``): 5.7 ohm at tt. The ss_cold run at 1.6 V with vddh at 3.05 V is still to be run outside CI.
   * - The off switch sees 2.6 to 2.9 V at ff_cold, above its 2.6 V budget line.
     - costs margin
     - Switch budget raised to 3.0 V.
     - Row ``vds_hv`` at the ff corners.
   * - The start-up row passes when the reference never starts. If the settle target is the end value of the ramped run, a reference stuck near zero reports close to 0 ns.
     - blocks startup
     - The 5% target is the reference voltage of an operating point of the same corner that is forced into the wanted state and checked (more than 10 mV on the reference resistor, start-up circuit off). A ramped run that never reaches it raises, and no figure is printed.
     - Row ``startup`` (bench ``startup``, whole amplifier). tests/test_post.py covers a stuck reference and one that never settles.
