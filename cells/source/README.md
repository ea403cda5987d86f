# Leaf schematic sources

Most leaf schematics in `cells/` are generated from a device list, one Python script a cell in this folder. Each script holds the cell's ports in `.subckt` order and its devices with their nets, sizes and the reason for each size. The writer `schematic.py` places the kit symbols on a grid, puts a net label exactly on every pin, places the ports and writes the size reason beside each device. Every generated schematic carries a note that names its script. Edit the device list and regenerate, never the `.sch` file, because `tests/test_schematics.py` fails when a committed schematic differs from what its script writes.

## Regenerating

From the repository root, write every cell that has a device list, or only the ones you name:

```
python3 cells/source/generate.py
python3 cells/source/generate.py cp lpf
python3 cells/source/generate.py --out /tmp/check
```

A single script also runs on its own (`python3 cells/source/cp.py [folder]`). Netlist the result with `make netlists` before you simulate.

## Writing a device list

A script defines `PORTS`, a list of `(name, kind)` pairs where kind is `iopin`, `ipin` or `opin`, and `devices()`, which returns the devices in netlist order. The port kinds appear in the netlist's `*.PININFO` line. The writer provides these constructors:

| Constructor | Symbol | Pins |
|---|---|---|
| `npn(name, collector, base, emitter, emitters, reason)` | npn13G2 | C B E S (substrate, default vss) |
| `rppd(name, plus, minus, w, l, reason)` | rppd, body vss | P M |
| `cmim(name, plus, minus, w, l, reason)` | cap_cmim | c0 c1 |
| `wire_load(name, net, capacitance, reason)` | cap_cpara (cparasitic) | c0 c1 (ground, default vss) |
| `mos(kind, name, drain, gate, source, bulk, w, l, reason)` | sg13_hv_nmos, sg13_hv_pmos, sg13_lv_nmos, sg13_lv_pmos | D G S B |
| `standard(cell, name, nets, reason)` | sg13g2_stdcells, VDD vddd, VSS vss | as in the kit symbol |

Sizes are written as the strings the script formats, so you keep control of how a value reads in the netlist. The writer raises `ValueError` for a symbol missing from its pin table, a pin without a net or a net on an unknown pin, a repeated device name, and a device without a reason. A new kit symbol needs its pin offsets in `PINS`, taken from the `B 5` boxes of its `.sym` file.

## Oscillator cells

aivco_core and gyro_dac keep their devices as compact tuples `(kind, name, nets, sizes, reason)` with the kinds npn, res, cap, nhv and phv, and their sizing parameters in a dictionary at the top of the script (`P` and `D`). `schematic.compact` turns each tuple into a device.
