# Havlic

Havlic is a time-gated photon-counting front end for one SPAD pixel column of a fluorescence-lifetime imaging chip on IHP SG13G2. It is a hybrid counter. A 3-bit prescaler divides the photons that fall inside the time gate by eight, and each carry pumps one trimmed 15 mV step of charge onto a 2 pF MIM integrator, so 100 steps across 1.5 V hold 800 photons. A PMOS source follower reads the staircase onto a shared column line. Havlic ships as a hard macro with a production step trim.

```
                 vdd (3.3 V)                                     vddl (1.2 V)
 SPAD  anode +--------+ anode +------------------+ fire_hb +---------+ fire +-----------+
 ----------->| quench |------>| one-shot: edge   |-------->| ls_down |----->| prescaler |--> residue[2:0]
             +--------+       | flip-flop samples|         +---------+      |   (SV)    |<-- clk, rst
                  ^ iq        | gate_h, one-shot |                          +-----------+
 iref +------+    |           | clears it        |                               | pump
 ---->| bias |----+           +------------------+                               v
      +------+                       ^ gate_t, gate_c                        +-------+
         | vcas, vrst, vbp      +-------+                                    | ls_up | x7
         v                      | ls_up |<-- gate     pump, rst, rdsel, ----->+-------+
      +------------------------------+  int  +------------------+ trim[3:0]    | pump_h, rst_h,
      | core: pump switched above    |------>| buffer: PMOS SF, |--> out       | rdsel_h, trim_h
      | its cascode, trim array,     |       | drain switch     |<-------------+
      | 2 pF MIM, reset to vrst      |       +------------------+
      +------------------------------+
```

The analog blocks are hand-written SPICE in `circuits/`, with sg13_hv devices on the 3.3 V rail and sg13_lv devices on the 1.2 V rail. The prescaler is SystemVerilog in `rtl/`. Its cosimulation view (Verilator through ngspice's d_cosim) serves the transistor benches, and its gate-level view on the kit's standard cells serves the power bench.

## Operation

A photon fires the SPAD and its anode rises by up to the 3 V excess bias. The quench device, biased from iref, recharges the SPAD within a dead time of about 11 ns. The anode's rising edge clocks a small flip-flop that samples the gate, so only photons whose avalanche starts inside the gate count, and a photon that arrives just before the gate opens gives no edge at all. The flip-flop starts a one-shot whose pulse of about 3 ns clocks the prescaler. Every eighth photon wraps the prescaler, which pumps the integrator for exactly one clk period (10 ns at 100 MHz). A step is complete within 45 ns of the photon that caused it.

![80 photons through the whole circuit at tt](doc/burst_tt.png)

The plot shows the buffered staircase of 80 photons 25 ns apart through the whole circuit, schematic, at tt, from the burst bench of the sign-off run below. Each step is about 15 mV at trim code 8.

The count in photons is eight times the number of steps above the reset level plus the residue that the prescaler still holds. Between exposures nothing is reset, so the integrator and the prescaler keep their charge and state. A reset (rst high for at least 5 µs) clears both and returns the integrator to about 0.2 V. clk must run whenever rst is low, because a clock that stops with pump high leaves the pump on.

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| anode | inout | 0 to 3.3 V | SPAD anode, the cathode held at breakdown plus 3 V off the macro |
| gate | in | 1.2 V CMOS | high opens the time gate |
| clk | in | 1.2 V CMOS | 100 MHz, sets the pump pulse width |
| iref | in | about vdd − 0.9 V | 1.0 µA drawn out of the pin by a cascoded sink of at least 1 GΩ |
| rst | in | 1.2 V CMOS | high for at least 5 µs resets the integrator and the prescaler |
| rdsel | in | 1.2 V CMOS | high enables the column buffer |
| trim[3:0] | in | 1.2 V CMOS | static step trim, monotonic, about 0.55 mV a code (±27 % around the middle) |
| out | out | about 1.0 to 2.8 V | buffered staircase, high impedance when rdsel is low |
| residue[2:0] | out | 1.2 V CMOS | photons not yet pumped |
| vdd, vddl, vss | supply | | 3.0 to 3.6 V, 1.08 to 1.32 V, ground, 0 to 70 C |

## Results

<!-- results start -->
<!-- results end -->

## Using it

You need the tools that the project runs on: ngspice 45 with OSDI and d_cosim, Verilator, Yosys with read_slang, Python 3 with the packages in `requirements.txt`, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every figure against the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason.

To run the main job, 80 photons through the whole circuit at the typical corner, with the staircase count printed and its plot written to `doc/burst_tt.png`:

    make demo

To run the tests, the measurement code's unit tests and then `signoff run` on every configuration in `signoff/`:

    make test

Single benches run with `signoff sim signoff/havlic.toml BENCH --corner tt` (or ss_cold, ff_hot).

## Files

| Folder | Content |
|---|---|
| circuits | one block a file, and the top level `havlic.sp` |
| rtl | the prescaler and its cosimulation wrapper |
| benches | ngspice decks, one for each bench in `signoff/havlic.toml`, and `lib/` with the SPAD model, the rig and the prescaler's cosimulation view |
| scripts | measurement code (`measure.py`, `noise_estimate.py`), the trim search, the gate-level netlist writer |
| signoff | the locked limits, the project's configuration and the pending list |
| doc | design review table, design notes |
| tests | unit tests of the measurement code, with their cases |
