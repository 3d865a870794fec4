# lizard-quad

lizard-quad is a 3.0 to 4.0 GHz clock generator for a system-on-chip. It is an integer-N charge-pump PLL
with a 250 MHz reference and divide ratios of 12, 14 and 16, built around a four-stage differential ring
whose stages 1 and 3 give I and Q clocks 90 degrees apart. Every analog block is a hand-written ngspice
netlist on the ASAP7 low-threshold FinFET models at 0.7 V plus or minus 5%, from -40 to 125 C.

```
              +-----+  up/dn  +----+ icp  +--------+ vctrl +---------+  +------------------------------+
 ref_in -buf->| PFD |-------->| CP |----->| R C1 C2|--+--->| tune_vi |->| ring: 4 x delay_cell          |
              +-----+         +----+      +--------+  |    +---------+  | replica_bias sets vbp         |
                 ^ fb_clk        ^ icp_sel (N/2)      +-> vc_monitor    | band[3:0] switches the tail   |
                 |                                                      | stage 1 -> dse -> clk_buf -> clk_i, clk_ib
           +-----------+     +-----------+     +--------+               | stage 3 -> dse -> clk_buf -> clk_q, clk_qb
           | div678    |<----| tspc_div2 |<----| div_buf|<-- dse (I) ----+  dse (Q) -> div_buf -> dummy tspc_div2
           +-----------+     +-----------+     +--------+
```

RESULTS_TABLE

## Running it

The project needs `signoff`, the project's sign-off command, on the PATH, with ngspice 45, the ASAP7 kit under
`$PDK_ROOT` and Python 3 with numpy, scipy, matplotlib and pytest. Only a verdict of SIGNOFF PASS is signed
off; SIGNOFF OPEN means that every failure is on the pending list, signoff/pending, which CI prints.

On a fresh machine:

| command | what it does |
|---|---|
| `make lock` | the main job: the whole transistor loop settling at 4.0 GHz at the typical corner, printing its figures |
| `make test` | the tests (measurement code and loop model) |
| `make signoff` | every bench at every corner, judged against the specification's rows |
| `bash .ci/run` | what CI runs: installs the Python packages, runs the tests, then the whole sign-off |

`make osc`, `make loop` and `make pump` run one bench at the typical corner while designing.

## Layout

| folder | contents |
|---|---|
| circuits/ | one block a file (ngspice subcircuits), the levels ring, vco, divider and lizard_quad, and the wire load |
| benches/ | bench decks and the command benches (osc, loop), the sizing sweep, measurement code, behavioural stand-ins |
| model/ | Python loop model |
| signoff/ | configuration, the locked limits, the pending list |
| doc/ | sizing tables, design review, design notes, plots |
| tests/ | pytest tests and the inputs they read |
