# Core layout notes

The core (bias, trim DAC and comparator) is drawn by layout/core.py in klayout.db from the kit's PCells, as one top cell `core`. `make layout` writes build/layout/core.gds, and `make picture` redraws doc/core_layout.png from it. The script reads circuits/core.sp and the files it includes, flattens the subcircuits, and places every device named in its row table. It stops with an error if a device of the schematic is missing from the table, placed twice or placed with the wrong number of fingers, so a change of the schematic shows up at the next `make layout`.

## Floorplan

The core is 144.5 um wide and 654.8 um tall (0.095 mm2). Its rows run from the bottom up:

| Rows | Contents |
|---|---|
| 1 | bias resistors xr1 and xrv (bent rppd), the bias compensation cap and the three decoupling caps |
| 2, 3 | bias and trim reference NMOS, then PMOS, with xm2 in a well of its own |
| 4 to 7 | the 247 trim units (PMOS of 0.4 um by 20 um) turned upright, with a dummy at each end of each row |
| 8 to 10 | trim steering pairs of bits 0 to 2 and the 15 segment networks |
| 11 | tail source, input pair and bleeds |
| 12, 13 | latch units |
| 14 | push-pull units, clamp replica and equalizer |
| 15 | push-pull cascodes, loads, mirrors, the halves of the push-pull equalizers and the third stage, mirrored |
| 16, 17 | output latch, one-hot filter and drivers, NMOS then PMOS, mirrored |
| 18 | enable delay (its own reference, the ramp's restore, sink and gate-oxide capacitor, the detector) and reset logic |
| 19 | clamp reference and its cap |

Each row has a wiring channel below it and one above it. Every transistor's gate leaves downwards and its source and drain upwards, each pin on its own Metal2 strap, and each net has one Metal3 track in a channel. A net that appears in more than one channel gets a Metal4 riser near the middle of its pins. Nets whose spans do not overlap share a track. A substrate tie (ptap1) or well tie (ntap1) runs under every group of devices, so no N+ area lies more than one row height, under 20 um, from a tie. A group taller than 16 um (the trim units) gets a second tie above it, because the top of a 20 um unit would otherwise lie 21.4 um from its tie (LU.a). Every port is labelled on its first Metal3 track, and every inner net carries its schematic name as a text label there too, so the extracted netlist keeps the names that the benches probe.

## Mirrored rows

Rows 14 to 16 are wired as their own mirror image about the core's axis, so every net of the a side sees the same wiring as its twin on the b side. The b side stands on the left, under thn. In these rows each twin net (la and lb, dp and dn, thp and thn, fa and fb, and the rest listed in `TWINS`) is cut at the axis. Its left part is packed into the channel with the left halves of the other nets, and its right part is drawn on the track of its twin's left part, mirrored. A net that is not a twin (vss, vdda, lt, t3, the bias lines) gets one track spanning the same distance on both sides. A twin with pins on both sides, such as la, gets a riser on each side, mirrored against its twin's, and the two are joined by a Metal5 bar. rdy rises on the axis itself. Every other net whose riser crosses these rows rises beside them, at least 1.2 um clear of their outermost tie, so no foreign riser runs next to one side only. xlt has two fingers so that its drain (lt) lies on the axis. The script stops if a twin net comes within 1.2 um of the axis or has no mirror image.

## Matching

| Devices | Arrangement |
|---|---|
| xina, xinb | four pieces of two fingers each, ABBAABBA, between two dummy fingers tied to tail |
| latch units | two rows of nine places with xkxa, xkxb, xcta and xctb in the middle, the b side mirrored about the middle of each row |
| push-pull units | xpa and xpb, xua and xub mirrored about the middle of row 14 |
| second and third stage | the a side on the left, mirrored by the b side on the right |
| trim units | bits 0 to 2, the 15 segments, the 14 reference arrays and the sense units spread evenly over one array of four rows by the order of the script's `spread` |

In each latch row every group (xda, xdb, xxa, xxb) is centred on the row's axis. The diode groups take two places in each row. The cross-coupled groups take two places in one row and one in the other, xxa twice in the upper row and xxb twice in the lower, so their centroids lie a third of the row pitch apart vertically. Each cmp_unit is its npn13G2 with its rppd bent into seven legs beside it, and the units of the b side are mirrored.

## Results

`signoff run signoff/core.toml` ends in SIGNOFF PASS on the committed layout. DRC finds zero errors in the kit's KLayout deck, LVS matches, 4.12 pF of wiring is extracted, and the planted fault floating_ties is caught by LVS. `make rules` finds no LU.b or wide-metal spacing violation. The comp bench of that run, on the extracted core with the engine's release path built from kit cells, gives:

| Corner | Delay at 0.8 mV (limit 25 ns) | Enable delay | Bit, en rising to en rising | Enable delay after a short reset (at least 45 ns) | wrong_decisions | both_high_v | resolve_ns |
|---|---|---|---|---|---|---|---|
| tt | 13.35 ns | 52.5 ns | 63.7 ns | 55.0 ns | 0 | 71 uV | 4.1 ns |
| ss_cold | 15.35 ns | 51.5 ns | 63.2 ns | 54.2 ns | 0 | 61 uV | 2.9 ns |
| ff_hot | 20.42 ns | 54.6 ns | 67.1 ns | 56.5 ns | 0 | 93 uV | 6.0 ns |

The extracted wiring of la and lb is 17.1 fF each, dp and dn carry 3.84 fF each, and each couples 1.0 fF to the latch node of its own side and less than 0.15 fF to the other. thp and thn carry 7.76 and 7.80 fF, s2a and s2b 14.5 and 14.2 fF, and the ramp of the enable delay 8.0 fF (the extracted netlist of that run).

The enable delay and the push-pull equalizers were redrawn with the circuit change of doc/notes/core.md. The one-shot's own reference, its cascoded ramp sink, the gate-oxide ramp capacitor and the detector PMOS of 2 um by 4 um replaced the ramp capacitor and the starved inverter in row 18, and the four equalizer halves went into row 15, two on either side of its axis, so each twin sees the same wiring. The core grew from 648.0 to 654.8 um in height. The committed layout passes DRC, LVS and the rule scripts, and core_delay moved from 22.0, 23.9 and 22.8 ns to 13.35, 15.35 and 20.42 ns at tt, ss_cold and ff_hot, with the circuit change and the comp bench's rework together (doc/notes/benches.md).

## Failures met

### Magic left the top plate of every cmim open

A TopMetal1 tab that covered only part of the cmim's top plate came out of Magic on a net of its own, so the plate floated. The TopMetal1 now covers the whole plate and reaches past the bottom plate to its TopVia1.

### Bent resistors came out 3.5 um too long

Magic counts 1.18 um for each bend of a bent rppd or rhigh, so an 87 um unit resistor with three bends extracted as 90.5 um. The script now shortens each leg by the bends' share, and the extracted lengths match the schematic's.

### DRC: Metal1 area, TopVia1 enclosure, nBuLay spacing and pSD spacing

The via pad on the 0.3 um wide trim units left Metal1 areas under 0.09 um2, the TopVia1 of the 1.8 um cap lacked 0.42 um of TopMetal1, two wells of different nets were closer than the 3.2 um that NBL.c asks between their ntap1 nBuLay, and the tie gap was briefly cut below the 0.31 um pSD space. The pad is now 0.32 um tall, the tab is wider than the cap, wells of different nets stand 5.5 um apart, and the devices sit 1.4 um above their tie.

### A failed PCell lookup wrote nothing and returned 0

Without KLAYOUT_PATH the kit's library is missing, and KLayout exits with status 0 when a script raises SystemExit. The script now prints its error and exits with status 1.

### The enable delay stalled in the first extracted core

Every net that left a channel ran out to a column of trunks at the right edge, past the 1100 um wide trim rows, and the ramp node coupled 657 fF to the detector output. The ramp then fell below ground instead of rising. Each net now rises beside its own pins, and the trim units stand upright in a 140 um wide array.

### The comparator took 34 to 51 ns to decide

With tracks on a 0.6 um pitch the second-stage, mirror and third-stage nodes carried 15 to 35 fF of wiring against the 5 fF that the schematic allowed, and the reset line coupled 1.8 fF more into latb than into lata. Each release of the equalizer then kicked the latch by about 15 mV towards lata, which sped up one polarity and slowed the other (14 ns and 51 ns). The track pitch is now 1.2 um, nets of the signal path keep an empty track on either side and lie next to their devices, the equalizer sits in the middle of a mirrored row, the b side of every differential row is mirrored, the second and third stages share one row, and the npn13G2 bases are strapped upwards so the latch nodes use one channel per row. The extracted delay is now 18.7 to 22.9 ns.

### Emitter nets lost their names

The latch units are interchangeable, so LVS could not tell which emitter net was which and the extracted netlist named them emitter_, emitter__ and so on. The comp bench then could not probe v(xcore.xcmp.xda1.e). Every net now carries its schematic name as a label.

### The larger trim units broke LU.a

The trim units of 0.4 um by 20 um stand 21.4 um above their well tie when turned upright, so every unit failed the 20 um limit between P+ in the well and its tie (255 errors). Groups taller than 16 um now get a second well tie above them, strapped into the channel above.

### The output latch decided the −0.8 mV case the wrong way

With the latch, filter and drivers placed in one unmirrored row beside the reset logic, dn coupled 0.82 fF into la against 0.49 fF from dp, dp 0.25 fF into lb, la carried 1.1 fF more to vdda than lb, and the vbp riser ran next to lb only. When rdy rises, dp and dn fall by about 2.4 V within 1 ns, and the unequal coupling kicked la down by tens of millivolts, as much as the 90 mV between thp and thn. The output latch and row 14 are now mirrored rows (see above), and the reset logic and clamp reference moved out of them. The extracted couplings are now equal on the two sides.

### A riser beside the mirrored rows slowed the short reset

Keeping every foreign riser clear of the mirrored rows first took rst to 33 fF, with the reset logic in a row of its own above the enable delay. At ff_hot rdy then fell 2.5 ns after rst, and an output still stood at 0.64 V 3.5 ns after the 1.5 ns en-low pulse (null_until_enable). Letting the risers that only pass through stay in place instead left rst and pd next to one latch node each and dp, dn unequal by 0.4 fF, which gave two wrong decisions at ff_hot. The reset logic now sits in the enable delay row, which takes rst to 28 fF, and every riser stays clear of the mirrored rows.

### The segment networks load latb more than lata

Each of the 15 segment networks joins latb through up to four PMOS and lata through one, so latb has 35 drain straps in rows 8 and 9 against 18 on lata. Extracted, lata carries 85 fF and latb 108 fF, 20 fF of the difference being coupling to the segment nodes. Swapping the two tracks in those channels balanced the totals (96 fF and 93 fF) but lengthened the delay of the −0.8 mV case from 26 to 46 ns at tt, and moving both tracks outward gave 32 ns, so neither was kept. The delay depends on more than the total load of each node, which was not analysed further. Since the lata path of each segment became the dual network on the complements of the trim bits, with its own straps in rows 8 to 10, lata carries 101 fF and latb 118 fF in the extracted netlist.

### The comparator delay moved with the split of the segment rows

Once both sides of the trim steering switch, each segment's drain node reaches lata or latb through a conducting PMOS, so the latch nodes see part of the 24 to 70 fF that the wiring puts on those nodes. The delay at 0.8 mV at ff_hot then depended on how the steering pairs and the 15 segment networks were split over the three steering rows (signoff sim signoff/core.toml comp --corner ff_hot, extracted core):

| Row split (first row, second row, third row) | delay down, up (ns) |
|---|---|
| pairs and segments 1 to 2, 3 to 8, 9 to 15 | 27.7, 25.7 |
| pairs and segments 1 to 2, 3 to 9, 10 to 15 | 22.8, 21.8 |
| pairs and segments 1 to 3, 4 to 9, 10 to 15 | 25.8, 21.2 |
| pairs and segments 1 to 3, 4 to 10, 11 to 15 | 21.9, 22.9 |
| pairs and segments 1 to 4, 5 to 10, 11 to 15 | 27.1, 22.0 |
| pairs and segments 1 to 7, then 8 to 15 (two rows) | 24.5, 21.9 |

The second split is kept. It gives 22.0 and 23.9 ns at tt and ss_cold, against 25 ns allowed, so the margin is about 1 ns, and the coupling between the segment wiring and the latch nodes that sets it was not analysed further.

## Open items

The delay at 0.8 mV leaves 4.6 ns of margin at ff_hot in signoff/core.toml, and 0.9 ns at the crossing ff_hot_low (ff devices, wcs passives, 125 C, 1.14 V, 3.0 V; `make crossings-blocks`). The delay split between the two polarities comes from the first stage and follows the unequal loads of lata and latb.
