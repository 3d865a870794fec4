# Logic flow

The control logic (rtl/, top lq_ctrl) goes through the stock OpenROAD flow of the ASAP7 platform to
a routed block. `python3 -m flow.run` (bench flow) runs the flow's make with flow/config.mk and
the constraints in flow/lq_ctrl.sdc, in `flow/` under the sign-off run folder, or in build/flow
when it is started by hand. It starts every run from an empty folder and stops at the flow's final
report. It then prints figures read from the flow's own reports, and exits non-zero when make
fails or a report, a figure or a step's CPU line is missing.

| figure | read from |
|---|---|
| setup_slack_ns, hold_slack_ns | worst setup and hold slack of the final report over both corners (6_report.json) |
| route_violations | violations left by the detailed router (5_2_route.json) |
| area_um2, core_area_um2, cells | standard-cell area, core area and cell count of the final report (fill cells not counted) |
| flow_cpu_s | sum of the user and system CPU time that the flow logs for each step |

The flow's `make lvs` fails as installed, so the script does not run it, and it runs no KLayout DRC.

## Settings

| setting | value |
|---|---|
| cells | ASAP7 7.5-track, low threshold (ASAP7_USE_VT = LVT), as the analog blocks use |
| synthesis | Yosys with read_slang, mapped at the slow Liberty corner (CORNER = WC) |
| timing corners | slow: SS Liberty, 0.63 V, 100 C; fast: FF Liberty, 0.77 V, 0 C (CORNERS = slow fast) |
| derate | 5% on every cell and net delay, late paths 1.05 and early paths 0.95 |
| repair margins | 20 ps for setup and for hold |
| floorplan | 55% utilization, square core, 1 um margin, placement density 0.6 |
| threads | one (NUM_CORES = 1), so that runs repeat exactly |

The Liberty corners are the kit's own. They span 10% of supply where the analog corners span 5%,
and 0 to 100 C where the analog corners reach -40 and 125 C. The final timing uses OpenRCX
parasitics of the routed wires.

## Constraints

The SDC is in ps and fF, the units of the ASAP7 Liberty.

| item | constraint |
|---|---|
| ref_clk | 4000 ps (250 MHz) |
| fb_clk | 2000 ps (500 MHz), above the top band at ff (5.92 GHz) over N = 12, which the band search counts |
| ref_clk and fb_clk | asynchronous clock groups |
| reg_write, reg_address, reg_write_data, reg_read_data | 800 ps input and output delay on ref_clk |
| enable, band, div_sel, vc_hold, trims, comparator trims, duty_strobe, duty_chop, duty_zero | 800 ps output delay on ref_clk |
| reset_n, vc_low, vc_high, duty_i_hi, duty_q_hi | false paths, each taken through a two-flop synchroniser |
| ports | 20 ps input transition, 2 fF load on each output |

fb_clk reaches the reference domain only as the Gray-coded count, sampled on the falling reference
edge. The clock groups leave that handover untimed, so the flow does not bound the skew across the
Gray bus. The recovery check of the released reset against the falling-edge capture flops is a
half-cycle path in the reference domain and is timed.

## Results

From `signoff sim signoff/lizard_quad.toml flow --corner tt` with the duty loop in the logic (run
folder build/signoff/lizard_quad.sim.flow). The figures come from the routed layout.

| figure | value | where |
|---|---|---|
| setup slack | 1.698 ns | slow, fb_count[1] to fb_count[5] on fb_clk |
| hold slack | 0.0202 ns | fast, fb_count[1] to fb_gray[0] on fb_clk |
| route violations | 0 | |
| standard-cell area | 229.1 um2 | 372.7 um2 core |
| cells | 1954 | 236 flip-flops, 238 tie cells, 142 tap cells; 1971 fill and decap cells besides |
| flow CPU | 292.3 s | steps' own counts; 301 s user and system for the whole bench (time), 5 min 8 s wall |

The machine was shared with other simulations during this run. The logic without the duty loop,
run by hand in the same hour, took 204.2 s of flow CPU for the 1455 cells of the previous release,
where the clean-clone CI run at 23d7661 had taken 162.3 s. Detailed routing takes most of the
increase (182.6 s against 109.3 s). The worst paths are still in the feedback counter. The hold
slack sits at the repair margin, and the repair after clock tree synthesis found no hold
violation.

doc/plots/logic_layout.png shows the routed block from the same run's GDS, drawn by `make
logic-layout` (flow/layout.py in the klayout module's Python). It shows the die outline, the cell
boundaries in grey and the metals M2 to M7, and leaves out M1 and the layers below it.

## Planted fault

tests/faults/flow_fb_clock_in_ns.patch writes fb_clk's period as 2.0, in ns, in the ps constraints
file. We applied it to a copy of the project and ran the same `signoff sim` there: the setup slack
was -0.289 ns (logic_setup_slack missed), hold 0.0221 ns and no route violation. With the duty loop
in the logic, `python3 -m flow.run` on a patched copy gave -0.291 ns of setup slack, 0.0210 ns of
hold slack and no route violation, in 279.7 s of flow CPU.

We did not plant a flow with hold repair left out. Its worst hold slack before any repair was
already positive (19.0 ps in the previous release, and at least the 20 ps margin in the run with
the duty loop), so leaving the repair out would not move a row.
