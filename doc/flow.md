# touna_seq through the stock OpenROAD flow

The sequencer touna_seq runs from RTL to a routed layout through the stock OpenROAD-flow-scripts on the sg13g2 standard cells. We time it at the cells' slow corner (1.08 V, 125 C) and fast corner (1.32 V, -40 C) with a 5% derate, early and late, on cells and nets.

## Running it

- `make flow` runs the flow alone and leaves all its output under build/flow, with the whole log in build/flow/flow.log. It takes a little over a minute on three cores.
- `python3 flow/measure.py` then reads the final per-corner slack report and the detailed router's metrics, and prints the three figures that the sign-off rows hold. A missing report, corner or count stops it with a message, and it prints no figure.
- The command bench `flow` runs both: `signoff sim signoff/touna.toml flow --out build/sim_flow`.
- `make unit` runs the measurement program's tests.

## Constraints

| port | direction | constraint |
|---|---|---|
| clk | input | 1 MHz clock, 0.2 ns setup and 0.05 ns hold uncertainty |
| pd | input | asynchronous reset: 200 ns input budget, at most 10 ns more to the registers, no removal check |
| bias_ok, uv_ok, out_ok | input | each into its two-flop synchroniser: 200 ns input budget, at most 10 ns more, no hold check |
| bias_en, ramp_en, handover, ready, pgood | output | 200 ns output budget, hold against 0 ns, 10 fF load |

- Every input is driven by sg13g2_buf_4.
- The port budgets count from the mean clock arrival at the registers, as the sign-off tool's notes on timing describe. The SDC is read again once the clock tree is built, and timing repair follows.
- PD and the three analog decisions keep a bound rather than a full false path, so a long wire to the first flops would still show.

## Results

The table and the counts below are from one run of `signoff sim signoff/touna.toml flow -j 2` on the sequencer with UV_OK, OUT_OK and PGOOD, held to two cores. Its rows flow_setup, flow_hold and flow_violations were met.

| corner | setup slack | hold slack |
|---|---|---|
| slow | 8.53 ns | 0.360 ns |
| fast | 9.41 ns | 0.118 ns |

- The worst setup path at the slow corner is PD's bound to a reset pin, that of a state register. At the outputs the setup slack is near 800 ns.
- The worst hold path is the PGOOD output at the fast corner. Repair after the tree added four hold buffers, with a margin of 0.1 ns.
- The detailed router ends with no violations after four iterations (62, 9, 5, then 0).
- The block has 131 standard cells, 23 of them flip-flops, with 2,199 um² of cell area on a 6,439 um² core (34%). The die is 116.7 um square, most of it the supply ring's margin.

Before UV_OK, OUT_OK and PGOOD, four runs and the CI run gave 8.80 ns for setup and 0.123 ns for hold, with 117 cells, 18 of them flip-flops.

## Settings against known traps

We follow the sign-off tool's notes on closing, parts "Every kit" and "ihp-sg13g2".

- CORNERS = slow fast, so that repair sees both corners, with HOLD_SLACK_MARGIN = 0.1.
- SKIP_CTS_REPAIR_TIMING = 1, with our own step after the tree that reads the SDC again, repairs timing and legalises. The flow has dropped SDC_FILE by then, so the config passes the SDC as TOUNA_SDC.
- CTS_CLUSTER_SIZE = 8 and CTS_BUF_DISTANCE = 100, for Liberty's fanout limit of 8.
- Routing tracks at 0.48 by 0.42 on Metal1 to Metal5, and a global routing layer adjustment of 0.3.
- Fill cells without decaps.
- The flow's final report gives one worst slack over all corners, so a step after it writes each corner's worst setup and hold slack to 6_corners.rpt.
- The flow's LVS step fails as installed, so we do not run it.
