# layout

The drawn core of the track-and-hold, `th_core` (architecture, "Build, layout and logic"):
`ota`, `cmfb` and `th_net` placed and wired in one cell.

    $PYTHON_EXE layout/th_core.py      # build/layout/th_core.gds and doc/th_core_layout.png

`$PYTHON_EXE` is the interpreter with KLayout's Python module; gdstk comes from PyPI
(`pip install gdstk`). The GDS is built, never committed.

| file | what |
|---|---|
| `th_core.py` | the floor plan: which device goes in which row, in which order, in how many pieces |
| `drawkit.py` | the kit's PCells, the device wrappers and the fixed wiring scheme the plan uses |

## How it is drawn

- **Devices** are the kit's KLayout PCells (`nmos`, `pmos`, `cmim`, `rppd`, `ptap1`, `ntap1`),
  made one at a time with technology sg13g2 and sizes as strings (`'2u'`). A device named n
  times in the plan is drawn as n pieces, each with ng/n fingers and W/n; the pieces are
  parallel devices of the schematic's one.
- **Wrappers.** Each MOS gets a poly bar joining its gates with one contact at its left, its
  sources strapped on Metal1 below the active and its drains above the gate bar; each
  terminal leaves on a Metal2 stub from one Via1 (gate at the left, drain over the first drain
  strip, source right of the active). A capacitor brings its Metal5 plate (a tab) and its
  TopMetal1 plate (a strap out of the MIM, TopVia1 to a Metal5 pad) out at one edge, each
  with a via stack down to Metal2. The schematic's nets come with each device, read from
  `spice/th_core.spice` and the three leaf blocks.
- **Rows and channels.** Devices stand in rows; each row has one channel on its stub side.
  Stubs (Metal2) run from the terminals to the net's track (Metal3) in that channel; trunks
  (Metal4) join a net's tracks in different channels. A track spans its net's stubs and
  trunks and takes the lowest free track; a trunk stands on the Metal4 slot nearest the median
  of its net's terminals. No trunk runs under a capacitor. Tracks and trunks are 0.2 um lines
  on a 0.5 um pitch, the supplies three pitches wide, so every gap is at least 0.3 um (wide
  Metal2-4 lines need 0.24 um); capacitor plates keep 1.2 um and NWells of different nets
  2.6 um apart (NW.b1, and NBL.d from the nBuLay of an ntap1).
- **Symmetry.** The halves of `th_net` (p left, n right) and the CMFB's pairs are mirror
  images about x = 0, and a mirrored pair of nets takes the same track on both sides and
  mirrored trunk slots, so vxp and vxn (and every p/n pair) see equal wiring. The OTA's rows
  are common-centroid: the input pair ABBA BAAB, the sinks and cascodes, and one mirror array
  of the tail, loads, cascode loads and bias diodes (every device's pieces share a centroid).
- **Sensitive nets** (the summing nodes on both sides of the loop break, the Ch-Ce nodes, the
  CMFB node) take the tracks farthest from their row, which no other stub crosses, keep an
  empty Metal4 slot each side of their trunks, and their devices stand 2 um from their
  neighbours; a switch with a sensitive drain is drawn with it as the source, the stub farther
  from its gate's. Dummy plates (both plates on vssa) stand at the outer edges of Ch, Ce, C3
  and Cf.
- **Ports** are labelled on Metal3 in the top cell, on a track of their net: the ports of
  `th` and the loop-break ports `vxp_net`/`vxp_g`, `vxn_net`/`vxn_g`, `cmfb_cap`/`cmfb_g`
  (design review DR-13). `phi1b`, `phi1eb`, `phis`, `phisb`, which no device uses, get a
  labelled track piece each.
- **Ties.** A ptap1 between every few NMOS (the kit's LU.b: 20 um), an ntap1 in each well.

Checked by `signoff run signoff/scratch_th_core.toml` (the kit's KLayout DRC, Magic and netgen
LVS, Magic's capacitance extraction) and `signoff extract`.
