# Amp layout

The amp is drawn by one Magic Tcl script, `layout/amp.tcl`, with the kit's device generators. `make layout` runs it in `build/layout/` and writes `amp.gds`. Every device is a generator cell of sg13_hv fingers. Its drains, sources and gates are strapped on Metal3 over the device, and each strap goes up on one Metal4 stub to a Metal3 track in the channel above its row. Nets that reach more than one channel join on Metal4 trunks right of the rows. Each track carries its net's label, so every port and every inner net is named in the top cell.

## Floorplan

The rows are listed from the bottom. Every MOS row sits between two tap strips (pSD in PWell for NMOS, nSD in an NWell that covers the whole row for PMOS), so no active area is more than about 7 um from a tie. A Metal2 riser at the left end of each row ties both strips to its vss or vdda track.

| Row | Contents | Order of units |
|---|---|---|
| 0 | Ccp, Ccn (22.9 um square), Rzp, Rzn | left to right |
| 1 | tail array: Mtref, Mtail1 to Mtail20, then Msw15, Mdta, Mdtb, Mcd, Mcm, M2, M4 | 21 units of 4/1 u between two dummies; Mtref at the centre (10), the tail15 units at 3, 11 and 16, so every group has its centroid at 10 |
| 2 | input pairs, then Msel1, Msel2, Mcnp, Mcnn | 24 fingers of 10/0.6 u in ABCDDCBA three times (A Min1p, B Min1n, C Min2p, D Min2n) between two dummies |
| 3 | Mskp, Mskn, Mcnb1 to Mcnb3, Mda1, Mda2, Mdb2, Mdb1 | sinks in ABBA three times, 6 fingers of 2/1 u a unit |
| 4 | PMOS load array, then Mdx, Mdy, Mcpb, Mcps, Mrep, M1, M3 | 40 fingers of 1.6/0.5 u between two dummies; Mlsp at 4, 21, 33 and Mlsn at 35, 18, 6; Mlp and Mln alternate, mirrored about the centre, with one of each at 19 and 20 |
| 5 | M2p, M2n, Mcpp, Mcpn, Mlswp, Mlswn | second stage in ABBA three times, 6 fingers of 6/0.45 u a unit; cascodes ABBA |

Dummies have gate, drain and source on the row's supply, so LVS drops them. The sinks are 36 fingers of 2 u a side, as in the schematic, so that they match the 2 u replica in the cmfb cell. Mcnb1 to Mcnb3 are four fingers of 10 u, and Msel1 and Msel2 two of 10 u. LVS merges the parallel fingers.

## Results

From `signoff run signoff/amp.toml` on the extracted layout of commit a0803a2 (SIGNOFF PASS):

| Figure | Value |
|---|---|
| DRC (kit KLayout deck) | no violation |
| LVS | match (14 ports) |
| amp.area_um2 | 21033 |
| amp.wiring_fF | 1800 |
| Open-loop gain, MDAC1 load, lp = 0 | 101.1 dB (tt), 101.8 dB (ss_cold), 94.8 dB (ff_hot) |
| amp_layout_via | caught by LVS |

The cell had 21386 um2 and 1857 fF of wiring at commit 38d3d55, before the loop-probe resistor was taken out (loop probe note).

The gain comes from `tb/amp_open_loop.sp`, which holds MDAC1 in its amplify phase with MDAC2, both flashes, bias and cmfb from their schematics, and reads the gain at 1 Hz after the operating point. Each corner takes about 0.3 core-minutes.

## Failures met

**Gate pads under the Metal2 area.** Magic's DRC found 1176 M2.d errors. The generator puts a Metal2 pad of 0.23 x 0.29 um on each gate contact of a 0.45 um device, under the 0.144 um2 minimum. The script now extends every gate pad by 0.6 um away from the channel.

**Tap strip ends.** M1.c1 failed at both ends of every tap strip, where the contact reached the end of its Metal1. The strips now carry Metal1 0.05 um past the contact.

**Capacitor tabs inside the plate.** The first tabs were placed from the capacitor's centre line, so the TopVia1 landed inside the cell and Magic refused the overlap. The tabs now leave the plate at its top edge.

**Resistors not extracted.** The first LVS found no rppd: Magic writes the resistors without EXTBlock (111/0). `layout/extblock.py` adds EXTBlock over each resistor's poly, grown by 0.18 um, after Magic has written the GDS.

**Spec row with undrawn neighbours.** With bias, cmfb, mdac, ladder, comparator and preamp listed as cells without layout, the gain row failed because its bench held cells that were not drawn, although the figure met. The configuration now lists the amp alone, and the bench includes the neighbours' netlists from their schematics.

**Sinks unlike their replica.** A first version drew the second-stage sinks as 18 fingers of 4 u a side, which LVS accepts as the schematic's 36 of 2 u. PSP gives a wide finger more current per micron than a narrow one, so the sinks no longer tracked the 2 u replica that sets the common-mode loop's nominal control voltage. The amp bench on the extracted amp (`signoff sim signoff/gavra.toml amp --corner tt`) read an operating-point output common mode of +9 to +13 mV (-0.02 mV on the schematic), and a tt converter run read +13.7 mV at its first sample. With the sinks redrawn as 36 fingers of 2 u the same amp bench reads -1.9 to -5.9 mV at lp = 0 and -6.5 to -7.7 mV at lp = 1. The row is longer, so the cell grew from 15173 to 20196 um2.

**Every finger a device.** Magic extracts each finger of a generator cell as its own device, 299 in the amp against 67 instances in the schematic. A tt converter run at 10 MS/s with that netlist took 26.7 min against 19.5 min with the schematic amp. `layout/merge_parallel.py` merges the fingers that share model, length, gate, bulk and the same two source and drain nets into one device with the summed width, finger count and junction areas, drops the dummies whose four terminals sit on one net, and keeps every extracted capacitor. `make all` writes that netlist from `signoff extract`, and `signoff/gavra.toml` takes it as the amp's extraction.
