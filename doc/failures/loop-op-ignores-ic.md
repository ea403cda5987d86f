# Loop bench: operating point ignores the held control voltage

The loop bench reads the tank common mode before its first transient so that it can start the oscillator with a small differential kick. The first version ran a plain `op` on the whole top level with the pump disabled. ngspice reported a singular matrix at `xdut.xlpf.mid`, gave up gmin and source stepping, and fell back to a transient operating point.

The cause is that `.ic` only applies to the operating point of a transient. In a plain `op` the disabled pump leaves C1 with no DC path, so the filter node is undefined.

The bench now runs a 10 ps transient and reads the tank voltages at its first point, which is solved with `xdut.vctrl` and `xdut.xlpf.mid` held by `.ic` exactly as in the search, pre-run and lock runs.
