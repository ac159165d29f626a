# hasten-lock

hasten-lock is a clock generator for the core clock of a many-core accelerator, built at transistor
level on SKY130 (1.8 V). It is a bang-bang digital PLL that multiplies a 50 MHz reference by
N = 12, 14 or 16 to 600, 700 or 800 MHz. A four-stage differential dual-loop ring oscillator is
tuned coarsely by a 5-bit switched MIM bank on every ring node and finely by the strength of its
latch loads, which an 8-bit current DAC sets. A TSPC sense flop compares the divided clock with the
reference, and SystemVerilog logic at 50 MHz closes the loop.

```
 ref 50 MHz --> bbpd ----- sign ----> hasten_ctrl (SystemVerilog) --- band[4:0] ----------> dco_core --> outbuf --> clk_out
                 ^                    loop filter, gears, lock,    --- fine[7:0] -> fine_dac -^ |          200 fF spine
                 |                    sequencer, registers                         (vtune)      |
                 +-- div678 <-- div2 <-------------------------------------------------------- +
                     /6,7,8     /2                     prescaler (/8) --> fmon <--------------- +
                                                       bias (constant gm) --> fine_dac
```

## Results

RESULTS_TABLE

## Sign-off

The project is judged by `signoff`, a tool the project needs and does not contain (it is installed on
the machine image at /usr/local/bin/signoff). `signoff run signoff/hasten.toml` runs every bench of
the configuration at the typical, slow and fast corners and holds each figure to the
specification's rows in signoff/hasten.limits.toml. Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every row not
met yet, with its figure or reason, and every part of the specification not built yet.

## Use

Two commands do the set-up and the work on a fresh machine that has the EDA tools of the image
(ngspice 45, Verilator, Icarus Verilog, OpenVAF, Yosys and signoff):

| Command | What it does |
|---|---|
| `make loop` | builds the co-simulated logic and runs the closed loop on transistors at the typical corner, printing lock, TIE and power |
| `make test` | what CI runs: pytest, then `signoff run signoff/hasten.toml` whole |

Other targets: `make loop-behavioural` closes the same loop around behavioural analog blocks,
`make plots` redraws the PNGs in doc/ from the last runs, and `.ci/run` installs the Python
packages and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and the analog top hasten_analog |
| benches/ | one plain ngspice deck a block, with their post scripts |
| rtl/ | the control logic in SystemVerilog and its d_cosim wrapper |
| model/ | measurement helpers, the loop bench script and the deck generator |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, logic testbenches, test cases and planted faults |
| doc/ | the datasheet sections, design notes, the design review table and plots |
