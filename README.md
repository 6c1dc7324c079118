# Bhitti-Line

Bhitti-Line is a digital delay-locked loop for the read-capture path of a DDR3-1333/1600 PHY on
SKY130 (1.8 V ±5%, -40 to 125 °C). It takes the 667 to 800 MHz interface clock and delivers a copy
delayed by a quarter period (312 to 375 ps), the strobe shift that centres capture in the data eye.
A master line of four matched segments is locked to one period, so the first segment's output is
the quarter tap. The hard problem is supply noise, and the line and its buffers are designed
against their supply impulse sensitivity function rather than a DC delay-versus-VDD slope.

The analog blocks are hand-written SPICE on the kit's devices (`spice/`), and the controller is
synthesisable SystemVerilog (`rtl/`). A real-number SystemVerilog model wraps the real controller
for lock, relock and the cases that a transistor run cannot reach (`model/`).

```
 clk_in -Rs-[rx]- ref -+-[line_gate]- L0 -[seg]- L1 -[seg]- L2 -[seg]- L3 -[seg]- L4 --+
 (50 ohm source)       |      ^ step A      |          |                               |
                       |               [tap_buffer] [tap_buffer]                       |
                       |                clk_ref_out  clk_q_out                         |
                       +-[gate copy]- P0 (loaded as L0) ------------> pd clk           |
                       |      ^ step B, sample                         pd d <----------+
                       +-[div8]- clk_div (83-100 MHz) -> bhitti_ctrl
                            launch, sample strobes       coarse code (15), fine code (127)
```

Every tap node (L0 to L4 and the copy's output P0) has the same output stage and the same load:
one segment input, one tap-buffer input, one detector d input and one detector clk input (dummies
where unused), and a bank of 127 fine units on the shared fine code. The detector is clocked from
the gate copy, so the gate's delay drops out of the lock condition.

## Results

RESULTS

## Running it

On a fresh machine of the project's kind (the EDA tools, the SKY130 PDK under `$PDK_ROOT` and the
`signoff` command are on it), from the project root:

| Command | What it does |
|---|---|
| `make lock-typical` | Installs the python packages, compiles the controller, runs the closed loop on transistors at tt_027C_1v80 at 667 and 800 MHz, and prints the table of its figures |
| `make test` | The tests: pytest for every measurement script, the controller's Icarus reset and directed tests with a latch check, and the loop model's scenarios in Verilator |

Other verbs: `make line`, `make supply`, `make loop` (one bench at `CORNER`, default
tt_027C_1v80), `make signoff` (the whole sign-off). CI runs `.ci/run`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the project's machines. It judges
what the project has built against the locked limits in `signoff/bhitti_line.limits.toml`, which
`signoff/bhitti_line.toml` includes, and its last line is the verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, each row with
its reason.

## Documents

| File | Contents |
|---|---|
| `doc/line.md` | Delay line: coarse cell, fine bank, tap-node loads, line bench figures |
| `doc/supply.md` | Supply ISF method, Fourier table, which stage dominates |
| `doc/loop.md` | Closed loop on transistors with the controller through `d_cosim` |
| `doc/trial.md` | Trial threshold against the free-running threshold |
| `doc/model.md` | Loop model, its equations and scenarios |
| `doc/flow.md` | Controller through the stock OpenROAD flow |
| `doc/design_review.rst` | Findings of the design reviews and what covers each |
| `doc/notes/` | Design failures met on the way, each with its cause and fix |
