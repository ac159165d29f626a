# The extracted core in the benches of the analog top

## What was tried

On branch extracted (75a41cc), dco_core became a leaf cell of signoff/hasten.toml with its layout,
its estimated wire loads left the schematic, and every deck and bench script stopped including
circuits/dco_core.spice. The start voltages of the bank's plates follow the netlist's names
(xbank_ring0p.bot0 in the schematic, xbank_ring0p_bot0 in the flat extracted core). Three benches
were then started at ss with `signoff sim signoff/hasten.toml BENCH --corner ss`, beside a CI run
that kept the machine loaded (load average 15 to 18 on eight cores).

## What was seen

- The first operating point of every deck with the extracted core hits a singular matrix at a node
  between two series segments of a plate tie, which ngspice resolves by dynamic gmin stepping. The
  project's log check voided such runs, so it now passes a singular matrix only when the stepping
  that follows it completes (`spicerun.fatal_line`, tested in tests/test_spicerun.py).
- DCO bench: it ran past its 30 minutes and was stopped. The waveforms it had written at the fast
  fine end, read with dco_post.settings, give band 0 at 928.5 MHz (927.5 MHz on the schematic with
  its wire loads in the clean-clone CI run of 0819e9d), band 1 at 857.1 MHz and band 28 at
  265.8 MHz. The slow fine end was not reached, so range_low and band_overlap were not measured.
- DAC bench: the transient after the DC sweep found no third rising edge on outp, so tail_rc was
  not measured (`Error: measure ring_a when(WHEN) : out of interval`). A probe run of the same deck
  (the transient alone, 12 ns) showed the ring stopped with ring3p at 2.62 V and ring1p at -0.19 V,
  and one inner node of a plate tie at -267 V. The operating point that gmin stepping found put the
  tie's series nodes, which no .ic reaches, where the kit's res_xhigh_po model has a negative
  resistance (doc/notes/xhigh-po-operating-point.md), so accepting the resolved singular matrix is
  not enough on its own. The same probe on the core bench of signoff/dco_core.toml at ss (clean-clone
  CI run of 49020ac) found all 104 inner nodes between 0.16 and 1.68 V and no singular matrix.
- Loop bench: the transistor run simulated 0.41 us of 7.01 us in 20.5 CPU minutes after its tables,
  about three and a half times the schematic's rate, so the whole run would take well over the 30 CPU
  minutes past which the specification's two-run form serves. It was stopped.

## Where this leaves the switch

The flat extracted netlist holds 272 MOS fingers, 144 tie segments and 1445 coupling capacitors,
against 104 devices and 40 ties in the schematic, which explains most of the cost. Before the switch
can land, each plate tie must be drawn as one device (or every inner node of a tie started at the
node's mean), so that no operating point can leave a series node of a tie off the rails, and the loop
bench needs its two-run form at each corner.

## What was done

- Each plate tie is one snake resistor (doc/notes/dco-core-layout.md), so the extracted core has no
  inner tie node. The singular first operating point was not seen again in the runs below, nor in
  the logs of the clean-clone CI runs of c7beb48 and c130c00, so the log check that had let a
  resolved one pass is strict again: any singular matrix voids a run.
- The decks' start voltages name the flat core's plates (xdco.xbank_ring0p_bot0); the dotted names
  they had named no node of the extracted core, which ngspice took without a word.
- benches/fold.py folds the extracted core's parallel fingers and MIM units into one instance each
  with m and mult, the same equations: 520 instances into 136. On the core bench at tt it gave the
  same f_high_mhz to the last digit printed (1198.12 MHz) in 11.2 CPU seconds against 18.2
  unfolded. Dropping every extracted wiring capacitor instead (a probe, not a design) cost 12.4 s,
  so the fingers, not the wiring, had made the extracted core slow. The Python benches (loop, model,
  cold start, DCO, phase noise) fold the netlist that signoff gives them; the deck benches simulate
  it as it is.
- The loop bench at tt on the extracted, folded core (`signoff sim signoff/hasten.toml loop --corner
  tt`, before the bank's units were resized): locked, tie_pp_ps 18.93, power 8.18 mW, lock in 62.5
  cycles, model_agreement 3.57 %, transistor run 26.6 CPU minutes for 3.22 us simulated, 33.8 CPU
  minutes in all. That is about the schematic's cost (the clean-clone run of 0819e9d took 30.5 at
  tt under load), so the single transistor run stays, and the two-run form is not needed while the
  whole CI stays under 90 minutes.
- The band overlap missed on the extracted core until bits 0 to 2 took larger units
  (doc/notes/extracted-band-weights.md).

## In the clean-clone CI runs

The run of c7beb48 (empty HOME, 8 cores) took 61 minutes wall and 314.0 CPU minutes. Every range,
overlap and lock row was met at every corner on the extracted core, and the three faults were
caught. model_agreement, met at ss and ff in the scratch runs, missed at tt (model 20 against
transistors 27 settle cycles, 25.93 %); the scratch loop at tt that had met it (3.57 %) ran before
the bank's units were resized, which moved the preset codes from band 5 and fine 176 to band 5 and
fine 151. The row went back to signoff/pending with its three attempts on record
(doc/notes/model-fine-lag.md). The settle bench's codes, read on the schematic core, run at 768,
777.3 and 711.6 MHz on the extracted core, which signoff/pending lists (settle_codes_extracted).
