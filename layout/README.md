# Preamplifier layout

The preamplifier is drawn by `preamp.tcl`, a Magic script that calls the kit's device generators
and wires their cells with straight straps. `make layout` runs it and writes
`build/layout/preamp.gds`; `make preamp-signoff` adds the sign-off of `signoff/preamp.toml`.

![Preamplifier layout](../doc/preamp_layout.png)

## Floorplan

From the bottom up, the rows are:

- N1, the fast and slow copies and the pedestal sink units with their switches, in one NMOS row. The
  N1 and copy units are interdigitated between two dummies.
- The 31 mirror units in one common-centroid row with a dummy at each end. The C0 unit is in the
  middle, and every other group has its units in mirrored pairs about it.
- The five cascodes, right over the array.
- The source resistors of the pedestal sinks.
- The bias group: the input loop device M2 and the gate replicas of M1 and M2, the clamp, the
  sleep switches and inverters, the bias sink, their resistors, the three filter resistors and
  the three MIM filter capacitors at the top.

Every row sits in a guard ring (N+ taps for PMOS, P+ taps for NMOS and resistors). M2 and
the replica device have rings and wells of their own, tied to X and VR. Every unit is a separate
instance, so the extraction gives each its own mismatch draw. The channel benches use
`build/layout/preamp_pex.spice`, where `merge.py` turns each group of parallel units into one
instance with its unit count; the kit scales that instance's threshold and mobility spread by
1/sqrt(m), so each group keeps the spread of its units taken together.

Drains, sources and ring taps go down on Metal2 into the channel of Metal3 tracks under their row,
and gates and resistor heads go up into the channel over it. A net that meets more than one channel
is joined by a Metal4 riser in the band left of the rows. The ports are labelled on these risers.
The bias group is the upper half of the script, so it can be changed without touching the core.

## Deviations from the schematic

The devices match the schematic in LVS, with these differences in how they are drawn:

- The generator's `w` is one finger's width, so a unit of `w=10u ng=2` is drawn as `w 5 nf 2`.
- Resistors of more than about 40 um are straight segments in series (the 385 um filter resistors
  in ten), which LVS merges back.
- The 36 um MIM capacitors exceed the generator's default 30 um limit, which the script raises.
- Magic writes rppd without EXTBlock, and `finish.py` adds it over each resistor's pSD.

## Results

From `signoff run signoff/preamp.toml` on the drawn preamplifier:

| Check | Result |
|---|---|
| DRC, kit KLayout deck | 0 errors |
| LVS | 102 devices and 12 ports match |
| Area | 94,650 um² |

Input impedance at 10 MHz (`preamp_zin` bench, extracted, capacitance only), larger of gain codes
0 and 15, in ohm:

| Corner | -20 C | 27 C | 85 C |
|---|---|---|---|
| tt | 196 | 201 | 209 |
| slow_cold | 211 | 217 | 227 |
| fast_hot | 182 | 186 | 192 |

The limit is 500 ohm. In the bench the bias cell, the shapers and the level shifters come from their
schematics, as the bench's own subcircuits, so the row judges the drawn preamplifier alone.
