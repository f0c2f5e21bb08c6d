# Design failures met, with cause and fix

Each entry: what failed, the cause found, the fix made. Newest last.

## Benches and tools

- **gain bench: the worst gain stayed at its start value.** The control loop kept its running
  minimum in a variable named `gmin`, which ngspice takes as its simulator option gmin ("bad type
  given for option gmin"). Fix: the variable is `g_worst`; bench state lives in control
  variables, since every analysis opens a new plot and a `let` vector of the previous plot is out
  of reach.
- **Trim sweep as one deck: the co-simulation does not restart.** A second `tran` after `reset`
  in one ngspice process found the d_cosim instance with 0 inputs and 0 outputs ("mismatched
  XSPICE/co-simulator input counts: 3/0"): Icarus is not restarted. Fix: the trim sweep is a
  command bench that runs one ngspice process a case.
- **Margin tool: a missing device was not seen in the log.** In ngspice 45 a `print` of a device
  that does not exist inside `.control` gives a "vector ... is not available" warning and no value
  line, so a check of the values alone could not see it. Fix: `saves` writes an
  `echo margin_expect DEVICE` line before each device's prints, and `report` fails on those
  warnings and on any expected device without its four values.
- **Margin tool: switches counted as saturated devices.** Globs cannot negate, so `*.xota.*`
  took in the DAC's steering switches. Fix: `report -except GLOB`; a glob that matches no device
  is an error, so a renamed instance cannot pass unseen (it caught `*.xota.xuc`, which must be
  `*.xota.xuc.*` because device paths end in `.nsg13_lv_pmos`).
- **Margin tool: the title-line test proved nothing.** It passed with the title skip removed,
  because parentheses in the test title grouped it into one token. Fix: the test title is an
  instance-like line; removing the skip now fails the test.
- **Margins bench: the header holds no cells.** SIGNOFF_HEADER carries the models, temperature and
  parameters only. Fix: the command benches include SIGNOFF_NETLIST themselves.
