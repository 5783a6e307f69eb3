Design review findings
======================

The plan of the library was reviewed once, before any design work, by reviewers who had no part in it. Each worked concrete cases through the plan by reading and with short ngspice runs on sketch circuits. Their findings are listed below with the fix that the plan took and what now covers each one. A finding marked *open* has no test or run yet, and the part that will cover it is named.

Severity is *high* where the case breaks the function or the sign-off of the block, *medium* where a figure would be wrong or a check could not fail, and *low* where the cost is time or effort.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - A first-stage or multiplexer input that is high in precharge can fall late. The carry-in-1 sum s1_3 settles about 1.15 ns after launch while ct rises 0.26 ns after CLK, so at a 1.5 ns period a discharged stack captures 1 where 0 is right. OpenSTA saw only a full-cycle path.
     - high
     - Such inputs must be stable before CLK rises. The datasheet states it and the block's SDC has set_data_check from CLK rising to each such pin.
     - *Open.* The datasheet writer and the block's SDC are not built yet (signoff/pending).
   * - O2
     - Timing-driven placement runs remove_buffers, which removed buffers on clock-derived and control nets in a small OpenROAD test. windo_clkbuf_4 would go the same way and the block would no longer use every cell.
     - high
     - Every Windo instance is set dont_touch before floorplanning.
     - *Open.* The block flow is not built yet. signoff's routed check will fail if a cell is missing from the block.
   * - O3
     - Under a layout fault a bench can probe only nets labelled in the top cell. With port labels alone the keeper bench could not find the dynamic node, and the routed GDS had labels only on block pins.
     - high
     - The .mag writer labels every probed inner net. A step after routing labels the probed block nets. double_tclkdly lives in slice.toml.
     - The .mag writer part: each stick lists its probes, and the generator writes them as plain li1 labels (``rlabel locali ... dyn`` in build/mag/windo_dand2f_1.mag, and dyn1, dyn2, fb1, fb2 in windo_cdlao22_1). The block labelling step is *open* with the block flow.
   * - O4
     - In mode 11 the stage-3 footers get CLK through the multiplexer and a buffer, which added about 10% to the stage-5 delay in a sketch (474 ps to 524 ps at tt). A tap-2 window tuned on mode 00 fell 9.5% short of 1.25 times the real path.
     - high
     - d2 is measured in mode 01. d1 stays in mode 00.
     - *Open.* The window bench comes with the block.
   * - O5
     - The flow wrote built views over the committed ones before signoff compared them, so a stale committed LEF still passed the rebuilt check.
     - medium
     - Every view is built under build/. mag/ and lef/ change only through ``make release-views``, and signoff's rebuilt check compares each committed view with its fresh copy.
     - The Makefile writes only under build/. signoff/windo.toml has [[rebuilt]] entries for mag/ and lef/, run by ``make check`` in CI.
   * - O6
     - pfet_01v8_hvt at W = 0.42 um, L = 0.5 um stops ngspice at ss with a negative Dsub.
     - medium
     - Keeper sizes come only from sizes that simulate at every corner. The characteriser stops with the device named when one does not.
     - Keeper sizes: the sizing runs in doc/cell_sizing.md. The characteriser's stop is *open* with the characteriser.
   * - B1
     - A 1,000-transistor stand-in took 73 s for 45 ns of transient at a 10 ps step. The planned runs came to about 30 minutes on 2 cores before signoff's own runs.
     - high
     - A budget table per CI step in CPU minutes. The sweep runs at tt only, as two searches of at most 6 bracketed steps, at a 10 ps step.
     - The CI wall time is measured and given in the README. The sweep and block runs are *open*.
   * - B2
     - One ngspice start per grid point would take about 5 hours on 2 cores for the library.
     - high
     - One ngspice process per cell, corner and arc steps through the grid. The side state follows a stated rule per cell kind, checked once against a full search.
     - *Open.* The characteriser is not built yet.
   * - B3
     - With the keeper deleted, a 30% noise pulse left the dand2f node at 1.74 V after 25 ns at ss, above the 0.79 V threshold, so the fault was not caught.
     - high
     - The noise pulse is 40% of VDD for the whole test-mode evaluation phase, at least 25 ns. no_keeper deletes the keeper of windo_dand2f_1.
     - The 40% pulse is used in the sizing runs of doc/cell_sizing.md. The cell bench and the no_keeper fault are *open* with the characteriser.
   * - B4
     - With FCLK high in precharge and the data high, the precharge device fights the stack and the rise-fall figure was 730% for every size.
     - high
     - Legal states are stated: while CLK is low, FCLK is low or the inputs of each stack are low. The precharge row tries legal states only. The CLK arcs and the rise-fall row use FCLK switching with CLK.
     - signoff/windo.toml gives ``precharge`` and ``legal`` for each dynamic cell. The datasheet statement is *open* with the datasheet writer.
   * - B5
     - With 20 cases and 6 listed misses, signoff on cases.toml prints OPEN and exits 0, so CI passes at 70%.
     - medium
     - A small script counts complete cases and fails below 90%, with tests on both sides of 90% and for a missing report section.
     - *Open.* The router case suite comes with the test-clock cells.
   * - L1
     - The same keeper case as B3 from other stand-ins. An unkept dor2f came closer to failing at tt than at ss, because the pulse scales with VDD.
     - high
     - The 40% pulse of B3. The keeper rows run at tt and ss, and keeper sizes avoid the model hole of O6.
     - As B3.
   * - L2
     - double_tclkdly named a row of the other configuration, and a stick-only change would fail LVS before the bench ran.
     - medium
     - The fault lives in slice.toml and changes the tclkdly stick and netlist together, and its build remakes the tclkdly views and the routed GDS.
     - *Open.* Comes with windo_tclkdly_1 and the block.
   * - L3
     - No standard-sized dand2f held X low with FCLK high, A = B = 1 and CLK low, short of a precharge device that tripled the clock load.
     - high
     - The legal states of B4.
     - As B4.
   * - L4
     - A slice limits file with tt and ss only would be refused, because an analog configuration needs tt and two extremes. Long-channel delay stages tracked the logic path worse across corners than minimum-length ones.
     - medium
     - The slice limits have an ff corner. The delay chain's stage type is chosen so that its corner ratios match the d1 path within 2%, and the tt window is aimed at the middle of the corner spread.
     - The locked slice.limits.toml has the ff corner. The stage choice is *open* with windo_tclkdly_1.
   * - L5
     - li1 tracks on the 0.46 by 0.34 um grid already meet the 0.17 um spacing, so a router that ignores li1 spacing can write the same layout and the fault is never caught.
     - medium
     - The case li1_detour forces a detour past another net's contact landing, and router_li1_spacing names its drc item.
     - *Open.* Comes with the router case suite.
