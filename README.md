# Shrydo

Shrydo is an on-chip charge-pump voltage doubler for SKY130. It turns a 1.6 to 1.95 V logic rail into an unregulated rail near 2 x VIN at 200 uA, with no external capacitors. A complementary four-switch core charges a 150 pF MIM flying capacitor to VIN in phase 1 and stacks it on VIN in phase 2, into 800 pF of on-chip output capacitance. The top-plate switches are driven from VHIGH, the higher of VIN and VOUT, which a comparator-steered well selector provides, and the NMOS top switch is bootstrapped to about 2 x VIN from its own capacitor so that it conducts from the first cycle. The pump clock is a current-starved ring VCO with a 5-bit bias trim, which the calibration logic sets to 10 MHz against a 2.5 MHz reference after every enable and keeps tracking afterwards.

## 1 Block diagram

The blocks and their main signals are shown below. Every analog block is a SPICE subcircuit under cells/, written by hand except the VCO, whose regular netlist is typed out by the script beside it. The logic is SystemVerilog under rtl/ and runs inside the whole-circuit transient through d_cosim. VHIGH also feeds the well of MTP in the core.

```
  EN ------+            REFCLK
           v              v
       +-------+  RUN  +------+ T[4:0] +-----+
       | start |------>| cal  |------->| vco |<-- RUN
       |       |       | (SV) |<-------|     |
       +-------+       +--+---+  CLK   +--+--+
        ^    | VHIGH      | SOFT  READY   | CLK
        |    |            v               v
        |    |         +----------------------+
        |    |         |        phase         |
        |    |         +---+--------------+---+
        |    |             | A1 A2        | GBN GBP GBS
        |    v             v              v
        |  +---------------+  GTN GTP  +------+
        |  |     boost     |---------->| core |-----> VOUT
        |  +---------------+           +--+---+
        +-------------- VOUT -------------+
```

## 2 Results

The table below gives every row of the specification with its limit and the worst figure over the corners it is judged at. Every figure comes from the schematic (no layout is drawn yet) in one whole `signoff run signoff/shrydo.toml`, made by `.ci/run` in a fresh clone with an empty HOME on the first cut. Corners are tt (1.8 V, 27 C), ss_cold and ss_hot (1.6 V, -40 and 125 C, high passives) and ff_hot (1.95 V, 125 C, low passives); mismatch runs are 10 fixed seeds at tt.

| row | limit | measured | corner | source | bench |
|-----|-------|----------|--------|--------|-------|
| VOUT at 200 uA, whole circuit, typical corner | at least 1.85 x VIN | 1.911 x VIN | tt | schematic | top |
| VOUT at 200 uA, every corner | at least 1.85 x VIN | 1.903 x VIN | ss_hot | schematic | top |
| VOUT at 200 uA with the extracted core | at least 1.85 x VIN | 1.903 x VIN on the schematic; no extracted core yet | ss_hot | schematic | top |
| output ripple at 200 uA with the extracted core | at most 40 mV | 28.2 mV on the schematic; no extracted core yet | ff_hot | schematic | top |
| power efficiency at 200 uA, logic included | at least 65 % | not measured; 70.0 % for the analog blocks alone | ff_hot | schematic | top |
| clock error after calibration | at most 5 % | 2.01 % | tt | schematic | clock |
| clock error after calibration, mismatch | at most 5 % | 1.80 % | tt, seed 9 | schematic | clock |
| clock error before calibration (reported) | none | 9.90 %, 13.9 % over mismatch | ss_cold, tt seed 5 | schematic | clock |
| enable to READY at full load | at most 30 us | 26.3 us | ss_cold | schematic | top |
| enable to VOUT at 90 % at full load | at most 30 us | 5.6 us | ss_cold | schematic | top |
| no-load supply current | at most 350 uA | 118 uA | tt | schematic | noload |
| VOUT at 200 uA, stretch | at least 1.9 x VIN | 1.903 x VIN | ss_hot | schematic | top |
| clock error after calibration, stretch | at most 3 % | 2.01 % | tt | schematic | clock |
| power-up with EN tied to VIN, 2 us ramp | at most 30 us | 28.0 us | ss_cold | schematic | powerup |
| clock error after a power-up calibration | at most 5 % | 1.30 % | ff_hot | schematic | powerup |
| model against transistors, VOUT | at most 30 mV | not built yet | | | model |
| logic bench failures | 0 | 0 | | RTL, Icarus | logic |
| unknown outputs after reset | 0 | 0 | | RTL, Icarus | reset |
| flow violations and slack | 0, at least 0 ns | not built yet | | | flow |

The project adds the rows below, which hold the design to the cases its design review found.

| row | limit | measured | corner | source | bench |
|-----|-------|----------|--------|--------|-------|
| PMOS junction forward bias from enable | at most 0.4 V | 0.319 V | ff_hot | schematic | top |
| PMOS junction forward bias from the supply ramp | at most 0.4 V | 0.321 V | ff_hot | schematic | powerup |
| VHIGH shortfall below the higher rail from enable | at most 0.2 V | 0.082 V | tt | schematic | top |
| VHIGH shortfall below the higher rail from the supply ramp | at most 0.2 V | 0.143 V | ss_cold | schematic | powerup |
| clock error three windows after VIN moves from 1.6 to 1.95 V | at most 5 % | 4.72 % | ss_hot | schematic | clockdrift |
| READY before VIN moves in that bench | at least 0.5 us | 0.72 us | ss_cold | schematic | clockdrift |
| VCO clock at code 0 | at most 9.5 MHz | 7.76 MHz | ff_hot | schematic | trim |
| VCO clock at code 0, mismatch at tt, ss_cold and ff_hot | at most 9.5 MHz | 8.13 MHz | ff_hot, seed 1 | schematic | trim |
| VCO clock at code 31 | at least 10.5 MHz | 12.20 MHz | ss_hot | schematic | trim |
| VCO clock at code 31, mismatch at tt, ss_cold and ff_hot | at least 10.5 MHz | 11.59 MHz | ss_cold, seed 3 | schematic | trim |
| largest VCO step at code 0 and the carries | at most 3.1 % | 2.99 % | ss_hot | schematic | step |
| largest VCO step at code 0 and the carries, mismatch | at most 3.1 % | 2.93 % | tt, seed 8 | schematic | step |
| smallest VCO step at code 0 and the carries | at least 0.5 % | 1.71 % | ss_cold | schematic | step |

The trim and step rows were added after that run, with the VCO reworked as in design notes 3.10 to 3.16, and their figures come from `signoff sim signoff/shrydo.toml trim step` on the schematic, which took 18 CPU minutes (6 minutes of wall time on 3 cores). The other figures predate that change. Every row not met yet, and every part not built yet, stands in signoff/pending with its reason. The whole CI run took 518 s of wall time on 8 cores and 3,525 s of CPU time (`.ci/run` in a fresh clone, measured with time). One top run at tt takes about 240 s of CPU time (`signoff sim signoff/shrydo.toml top --corner tt`, measured with time).

## 3 Use

The commands are:

| command      | what it does |
|--------------|--------------|
| `make sim`   | builds the logic and runs the whole circuit from enable at tt through signoff, printing its figures |
| `make check` | runs the unit tests of the bench measurements, then `signoff run` whole on every configuration in signoff/, and prints signoff/pending |
| `make crossings` | runs the VCO's trim, step, start-up and three-edge benches over the locked corners and the crossings, outside CI |

CI runs `.ci/run`, which checks for the tools below, installs pytest where it is missing, and runs `make check`.

## 4 Tools

The project needs the tools in the table below, as installed on the chip machine.

| tool | use |
|------|-----|
| signoff | the project's sign-off. Only its last line SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in signoff/pending |
| ngspice 45 with XSPICE and its Icarus bridge (ivlng) | every bench |
| Icarus Verilog 13 | the logic in d_cosim, the logic bench and the reset test |
| SKY130 (sky130A under PDK_ROOT) | device models |
| Python 3 with pytest | tests of the bench measurements |

## 5 Files

| folder | contents |
|--------|----------|
| cells/ | shrydo_core, shrydo_boost, shrydo_phase, shrydo_vco (generated by shrydo_vco_gen.py), shrydo_start, the logic interface shrydo_logic, and the top level shrydo |
| rtl/ | shrydo_cal and its d_cosim wrapper |
| benches/ | top, clock, clockdrift, noload, powerup, trim and step decks; block benches under benches/blocks/ |
| crossings/ | the VCO's trim, start-up and mode rows over the locked corners and the crossings, run outside CI by `make crossings` |
| tb/ | the logic bench and the reset test |
| tests/ | tests of the bench measurements against behavioural stand-ins in tests/cases/ |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design notes and the design review |
