# Ring noise bench: shared run folder, device shares and the tail legs

## Cause
- The three kick runs of the ring (without kicks, nominal kicks, half and double kicks) ran two at
  a time in one folder. spice.run writes the folder's .spiceinit before each run, so one run
  truncated it while the other ngspice read it. That run started without the BSIM-CMG model
  ("Unable to find definition of model pmos_lvt") and the bench stopped with an error.
- `noise` without its fifth number (points per summary) gives only the total spectrum. The split
  by device group needs every device's share, `onoise_n.xcell.ninp` and its `_1overf` part.
- The first version mapped every terminal that shares a device with the tail to the tail, so vss
  (the tail legs' source) counted as the tail and the tail legs' noise cancelled to zero.
- A trial of the kick runs at a 1 ps step stopped on "timestep too small" (a step of 1.25e-24 s)
  at the corner of a kick pulse 10.7 ns into the run without kicks. The same pulse time passed in
  the run with kicks, so it is a matter of where the steps fall against the pulse's corners.
- The first run of the noise check compared the prediction in rad/C with sensitivities stored in
  rad/fC and printed -300 dB.

## Fix
- Each kick run has a folder of its own under the bench's folder.
- The held deck asks for `noise v(...) vdd dec 1 1e3 1e8 1`, and the bench fails when a device of
  the cell has no share at a point.
- Only nodes inside the cell that are neither ports nor held (the band legs' l3 to l0) are taken
  to the tail through their switch. A test checks that l3 reaches the tail and vss reaches nothing.
- A kick run that stops is run again with the other two, every pulse moved by a third of the
  step, and once more moved the other way, so the three runs still share their pulse times. The
  report says how many moves were needed.
- The report keeps the sensitivities in rad/fC everywhere, and the check converts them once.
