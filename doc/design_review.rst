Design review
=============

The plan of the channel was reviewed before any circuit was drawn, against the specification and the plan
alone, by working concrete cases through it by hand. Only faults that could be shown with a failing case
were kept. A second reading of the plan added the cases C-1 and C-2. The table
keeps each finding, its fix, and the bench or test that covers it. Status "done" means that the cover
exists and runs in CI; "pending" means that it stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 22 6

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-1
     - At rest the 3:1 slow mirror makes the Krummenacher pair carry 27 : 9 nA. A matched pair then
       rests about 40 mV above ``vref``, above the comparator's 20 to 30 mV threshold, and ``hit``
       sticks high.
     - serious
     - The pair is ratioed like its slow mirror. Three units sit on ``vout`` against one return
       unit and one slow unit on ``vref``, with a 1 : 4 slow mirror, so that every unit carries
       Ik/5 at rest and ``vout`` rests at ``vref``. Stage 1 compares against its own copy of the
       baseline (DR-4).
     - ``leakage`` prints ``rest_offset_mv``; the project row ``rest_offset`` holds it at every
       corner. ``hit`` gives no count unless the comparator fires exactly once.
     - done
   * - DR-2
     - With 10 um2 weak-inversion DAC units (4 % at -40 C) the step from code 15 to 16 has a sigma of
       0.22 LSB, and the worst of 30 samples exceeds 0.5 LSB with 55 % probability.
     - serious
     - Each DAC unit has 25 um2 of gate (2.5 % at -40 C); DNL is budgeted as the worst of 30 samples
       at the slow cold corner.
     - ``dac_dnl`` at all four corners with 30 samples; the unit size is given beside the device.
     - done
   * - DR-3
     - The return current of a 0.3 pF slow node drifts 15 to 30 % within one ToT, and a tanh return
       law is 9 to 26 % off, so the model misses the transistors' ToT.
     - serious
     - The return source is three w=0.5 l=20 devices in series on a 1.2 pF MIM filter, and its
       current drifts 1 % over 400 ns at 20000 e. The model is to use the pair's own law and a slow
       state.
     - The drift was taken from a CSA block transient; the ``model_agreement`` row comes with the
       model.
     - pending
   * - DR-4
     - With 10 nA of leakage at 80 C the 18 mV baseline shift eats the threshold when stage 1
       compares ``vout`` with a fixed ``vref``.
     - serious
     - Stage 1 compares ``vout`` with ``vbl``, its own low-pass copy of ``vout`` (20 us or more).
     - ``threshold`` prints ``threshold_leak_e`` (code 16, 10 nA, 80 C); the project row
       ``threshold_leakage`` holds it to the nominal window.
     - done
   * - DR-5
     - With the corrected decay time the Krummenacher network's parallel noise reaches 91 to 153 e,
       and ENC at the slow hot corner 180 to 204 e for Cf of 10 to 16 fF.
     - serious
     - Tail and slow mirror long and in strong inversion; Cf 8 to 10 fF.
     - ``noise`` runs at every corner, the slow hot one included, from the first circuit on.
     - done
   * - DR-6
     - A 2000 e comparator pulse (under 25 ns) falls between 40 MHz edges, and a two-flop
       synchroniser drops it.
     - serious
     - A flop clocked by ``hit`` captures the leading edge, and the counter counts at least 1.
     - ``rtl/tot_counter.sv`` has the capture flop; the counter bench with 3 ns and 10 ns pulses at
       several clock phases comes with the logic's own bench.
     - pending
   * - DR-7
     - A search that never sees ``hit`` fire, or sees it already high, converges on its bracket end,
       and 30 samples at one end give a dispersion of 0 e.
     - serious
     - No figure unless the bench saw what it measures: both bracket ends tried first, ``hit`` low
       before and exactly one rising edge after each injection, clipped codes printed.
     - ``tests/test_search.py``, ``tests/test_edges.py`` and ``tests/test_hit.py`` give records that
       are always high, never high and firing twice, and each must give no figure.
     - done
   * - DR-8
     - The static formula puts code 16 at 1500 e, but the transient threshold is 1860 to 2100 e.
     - moderate
     - I_th and I_lsb are set from the transient threshold that the ``threshold`` bench finds.
     - ``threshold_typical`` row.
     - done
   * - DR-9
     - A 100 MOhm shunt on a 10 nA ``iref`` diverts 4 to 5.5 nA, and the span ratio falls to 0.77.
     - moderate
     - ``iref`` is 100 nA, mirrored down inside ``tdac``; the bench source has 10 GOhm in parallel.
     - ``dac`` rows at tt and ss_cold, and the span ratio goal.
     - done
   * - DR-10
     - On 2 cores the trim and DNL samples, with faults and extraction, come near the 120 minute
       limit of a CI run.
     - moderate
     - Trim uses at most 25 transients a sample in one ngspice session, DNL one operating point a
       code; rows with samples and no corners run at typical only.
     - The timed whole CI run in the README.
     - done
   * - DR-11
     - With the DNL-sized DAC the channel is about 2200 um2, and with the counter it no longer fits
       one 50 um pixel.
     - moderate
     - ``tdac`` budgeted at 1000 um2, MIM capacitors over the DAC, channel and counter reported
       together against 2500 um2.
     - ``channel_area`` row and the datasheet's area table, with the layout.
     - pending
   * - C-1
     - Trim codes are chosen at 27 C and kept. With an I_th that follows absolute temperature, a
       channel tuned to 1500 e reaches about 1770 e at 80 C, and a 1700 e hit never fires. The
       time-walk bench hid this by retuning at each corner.
     - serious
     - Measured first: with a flat sink from ``iref`` the transient threshold falls with
       temperature (1369 e at -40 C, 1232 e at 27 C, 1174 e at 80 C), because the CSA's return and
       the comparator's speed change. The bias block's ``ith``, which follows absolute temperature,
       therefore carries about 40 % of the sink at code 16 and cancels most of that drift.
       ``timewalk`` chooses the code at 27 C and 1.8 V on each process and keeps it.
     - ``timewalk`` at every corner; the project rows ``tuned_mean_cold`` and ``tuned_mean_hot``
       hold the mean tuned threshold at -40 C and 80 C.
     - done
   * - C-2
     - The plan checks each leaf's layout alone and never the assembled channel, so swapped wires
       between blocks, or a capacitor over the DAC shorting a DAC wire, pass every row. The wiring
       between blocks is also missing from ENC, time-walk and dispersion.
     - serious
     - The drawn ``channel`` becomes a cell of kind analog with its own DRC, LVS and extraction, and
       the ENC, trim and time-walk rows run on its extracted netlist.
     - Comes with the layout.
     - pending
