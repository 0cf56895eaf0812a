# Layout primitives

The primitives are Python functions on klayout.db that draw SKY130 devices, taps, rings and contacts. Each one returns a klayout.db cell with its ports labelled on metal (datatype 5 of the metal's layer) and its outline on the boundary layer (235/4). Every rule value comes from rapidports.tech.sky130, where each value carries the rule name of the kit's Magic tech file or KLayout deck, so a primitive never types a rule itself. Coordinates are in um and must fall on the 0.005 um grid.

A primitive that is called without a layout makes one of its own. To place primitives side by side, pass the same `layout` to each call.

```python
from rapidports.layout.common import new_layout

layout = new_layout()
```

## MOS devices

`mos.mos(kind, w, l, nf)` draws an nfet_01v8 or pfet_01v8 of `nf` fingers, each `w` wide and `l` long. The diffusion runs along x and the fingers along y. Every source and drain strip is contacted in li1, the sources join on a metal 1 strap just below the device and the drains on a second strap below it, and the gates join on a poly bar above the device. A pfet gets its n-well.

```python
from rapidports.layout import mos

device = mos.mos("nfet", 0.42, 0.15, nf=4, layout=layout)
```

| Port | Layer | Net |
|---|---|---|
| S | metal 1 | Sources (strips 0, 2, 4 and so on from the left) |
| D | metal 1 | Drains |
| G | li1 | Gates |

Two options change the gates. With `shared_gate=False` every finger keeps its own gate contact, labelled G0, G1 and so on, at two staggered heights so that neighbouring heads keep the poly spacing. With `gate_end="bottom"` the device is drawn upside down, with the gate contacts below the diffusion and the straps above it. Gate contacts on both ends are not drawn yet, so a long finger carries its gate resistance from one end.

The netlist that Magic extracts holds one device per finger of width `w`, so the kit's total width is `nf` times `w`. A device alone has no body tie and fails the latch-up rules (LU.2, LU.3) in Magic's full rules. Use one of the forms below, or place the device within 15 um of a tap.

`forms.tapped(kind, w, l, nf)` adds a tap strip below the drain strap (a p tap for an nfet and an n tap in the same well for a pfet), labelled B. `forms.ringed(kind, w, l, nf)` closes a guard ring around the device instead, also labelled B. Both forms draw their outline half an n-well space (0.635 um) outside every shape, so that copies abut in an array without any rule between neighbours.

## Tap strips

`tap.tap(kind, length)` draws an n tap in n-well (`kind="n"`, label VDD) or a p tap (`kind="p"`, label VSS) of the given length along x, contacted in li1 all along and strapped in metal 1. Pass `strap=False` to stop at li1, and `net=` for another label. The n-well grows to its least width (nwell.1) around a short strip.

```python
from rapidports.layout import tap

strip = tap.tap("p", 2.0, layout=layout)
```

## Guard rings

`guard.ring(kind, x1, y1, x2, y2)` draws a closed ring whose inner edge is the box given: a p+ ring (`kind="p"`, label VSS) or an n+ ring in n-well (`kind="n"`, label VDD), contacted all round in li1 and metal 1. To draw a ring into a cell of your own, call `guard.draw_ring(sketch, ...)` on a `common.Sketch`. The box must keep the enclosed devices one diffusion space (0.27 um) from the ring's tap, which `forms.ringed` works out for you.

```python
from rapidports.layout import guard

ring = guard.ring("p", 0.0, 0.0, 4.0, 3.0, layout=layout)
```

## Contacts and via stacks

`via.stack(bottom, top, width, height)` stacks cuts from `bottom` (ndiff, pdiff, ntap, ptap, poly, li, met1 or met2) up to `top` (li, met1, met2 or met3). The cuts of each level fill the `width` by `height` box, and each layer encloses its cuts by its own rules and meets its least width and area. `net=` labels the top layer.

```python
from rapidports.layout import via

stack = via.stack("poly", "met3", width=0.2, height=0.2, net="G", layout=layout)
```

## Bad arguments

A bad argument raises `common.LayoutError` with a message that names the limit, and nothing is added to the layout: a finger below 0.42 um, a length below 0.15 um, a finger count below 1, a ring around an empty box, a stack that runs downwards or starts at metal 3, and an unknown kit name (nokit, say).

## Arrays and the abutment checker

`layout.tiler.tile(layout, cell, rows, columns)` places a rows x columns array with odd rows mirrored about x and odd columns mirrored about y, as the slices and words of a register file are. It then runs the abutment checker and raises a `LayoutError` that lists every violation, so a build stops on a bad array.

The checker (`layout.abutment.check`) reads the placed instances, their outlines and their edge ports. An edge port is a label on the outline edge, or a label inside a metal shape that reaches the edge, taken where the label projects onto the edge. It reports these violations, each with the instance names (cell, row and column) and the place in um:

| Kind | Reported when |
|---|---|
| off grid | An outline corner is off the pitch grid, by as little as one database unit |
| overlap | Two outlines overlap |
| gap | Two neighbouring grid places do not touch |
| port | An edge port has no partner at the same place on the same layer across the shared edge |
| net | Partners meet but carry different names |

From the shell, `python -m rapidports.layout.abutment FILE.gds TOP` prints the violations and exits with 1 when there are any.

## Sign-off

signoff/primitives.toml lists each primitive form and its 4x4 array (13 cells and 13 arrays), which `make primitives` writes into build/primitives from rapidports.layout.build. The schematics of the MOS forms are plain SPICE files in spice/primitives, written apart from the layout, and rapidports.layout.build generates the array schematics from them. A spec row for each MOS cell compares the extracted finger width, length and finger count with the request (rapidports.measure.sizes).

In `signoff run signoff/primitives.toml` at commit 514b714, drc (KLayout's deck and Magic's full rules) and pex pass on all 26 cells, lvs passes on the 16 cells that hold devices, and the extracted sizes of all 16 match the request. The ten cells that hold no device (both tap strips and the three via stacks, alone and in arrays) stay open on lvs, because signoff fails an analog cell whose schematic holds no device. `make check-ties` checks their labels and wiring in its place.

| Cell | Content | Area alone (um2) |
|---|---|---|
| nfet_tap_1f | nfet 0.42/0.15, one finger, body tap strip | 8.008 |
| nfet_tap_4f | nfet 4 x 0.42/0.15, body tap strip | 12.620 |
| nfet_tap_split_2f | nfet 2 x 0.42/0.15 with separate gates, body tap strip | 10.987 |
| pfet_tap_1f | pfet 0.42/0.18, one finger, body tap strip | 8.973 |
| pfet_tap_4f | pfet 4 x 0.42/0.18, body tap strip | 14.175 |
| pfet_tap_under_1f | pfet 0.42/0.18 with its gate contact below, body tap strip | 8.925 |
| nfet_ring_2f | nfet 2 x 0.84/0.15 in a p guard ring | 17.282 |
| pfet_ring_2f | pfet 2 x 0.84/0.18 in an n guard ring | 19.190 |
| ptap_strip, ntap_strip | Tap strips 2 um long | 6.371, 7.659 |
| stack_m1, stack_m2, stack_m3 | poly to metal 1, li1 to metal 2, poly to metal 3 | 2.690, 2.448, 3.280 |

The areas include the outline margin and come from the figures of that run (CELL.area_um2).
