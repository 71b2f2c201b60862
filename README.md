# Magelin

Magelin is a 1.25 Gb/s optical receiver front end for SKY130. Photodiode current
goes in, and limited CML data and a SignalDetect flag come out. The eye stays open
from 14 uA to 1.4 mA peak-to-peak input because automatic gain control acts
inside the transimpedance feedback. It is a hard macro with a power-down pin and
a defined wake-up, built from hand-written SPICE blocks on nfet_01v8, pfet_01v8,
res_high_po and cap_mim_m3_1, and a synthesised sequencer on sky130_fd_sc_hd.
The amplifier, its gain-control detector and the converter are drawn by one
klayout.db script, and every row simulates their extracted netlists.

## 1 Block diagram

```
              +--------------------------------- rx_core ------------------------------------+
 iin -------->| tia --vo--+--> s2d ==> la_sub ==> la_stage ==> la_stage ==+==> cml ==========|==> outp, outn
              |  ^        |     ^ref     ^  \                             |                   |
              |  | vagc   +--> agcdet    |   +==> sigdet --> sd_raw       |                   |
              |  +--------------+        +====== osc (low-pass) <=========+                   |
              |  bias --> every block              en, fast --> bias, s2d, osc                |
              +------------------------------------^------^---------------|------------------+
                                                   |      |               | sd_raw
 pd, clk --------------------------------------> rx_sequencer <-----------+      ---------> sd
```

The amplifier (tia) is a cascode stage with a source-follower output. Its
feedback resistor is shunted by an NMOS driven from the gain-control detector
(agcdet), which compares the lowest level of vo with a dark replica of the
amplifier. As Rf falls, an AC-coupled shunt on vo lowers the amplifier's gain so
that the loop keeps its damping. The converter (s2d) takes vo against its own
160 ns average, three resistor-loaded stages limit the data, a slow loop (osc)
removes the offset at the first stage, and the CML buffer drives 50 ohm lines
with 50 ohm back-termination. The signal detector rectifies the first limiter's
output. The gain control and the slicing level still follow the mark density of
the data, which the project's own density rows show and signoff/pending lists.

## 2 Ports

The macro rx_top has the ports below.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V, one domain |
| iin | input | photodiode anode, photocurrent flows into the pin |
| outp, outn | output | CML data, 50 ohm back-terminated, for 50 ohm to VDD at the far end |
| sd | output | SignalDetect, CMOS level |
| pd | input | power-down, active high, asynchronous, held high while VDD ramps and released once VDD is within 1.62 V to 1.98 V (the sequencer has no power-on reset) |
| clk | input | 50 MHz sequencer clock |

With pd low from power-up, the sequencer's flops keep whatever state the
supply ramp leaves them in, and some of those states hold the converter's
reference and the offset loop in their fast mode for good.

## 3 Results

The table below is spec/table.md of run H, `bash .ci/run` in a fresh clone of
commit f82c959 with an empty HOME, whose `make test` ran the pytest tests and
`signoff run` of signoff/tia.toml, agcdet.toml, s2d.toml and magelin.toml, each
whole. Every bench but la_ac simulates the amplifier, its gain-control
detector and the converter as their extracted layouts (Magic's netlist with
the fingers merged, `make pex`) and the other blocks as their schematics.
la_ac holds only limiter and CML schematics. signoff marks a figure "on the
schematic" whenever any block of its run is a schematic, so the status column
reads that way for every row. Rows that are missed or not measured stand in
signoff/pending with their reasons, and the last line of run H was SIGNOFF
OPEN, with both planted circuit faults caught. The eye at 14 uA at the typical
corner below was drawn by the make sim run of 2026-12-21 at 19:44 UTC, before
this table's circuits and before any block was drawn.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bit errors, 14 uA to 1.4 mA, typical | at most 0 | 0 |  | tt ipp=14u | 0 | 0 | met on the schematic |
| Bit errors, 14 uA to 1.4 mA | at most 0 | 0 |  | tt ipp=14u | 0 | 0 | met on the schematic |
| Differential eye height at the far-end loads, 14 uA | at least 300 | 453.55 | mV | ss_cold ipp=14u | 453.55 | 684.4 | met on the schematic |
| Eye width at the far-end loads, 14 uA | at least 0.6 | 0.8183 | UI | ss_hot ipp=14u | 0.8183 | 0.8889 | met on the schematic |
| Eye height, 14 uA, mismatch | at least 300 | 427.24 | mV | ss_cold ipp=14u sample 1 | 427.24 | 728 | met on the schematic |
| Eye width, 14 uA, mismatch | at least 0.6 | 0.7011 | UI | ss_cold ipp=14u sample 1 | 0.7011 | 0.8923 | met on the schematic |
| Pulse-width distortion, 1.4 mA | at most 0.1 | 0.0935 | UI | ss_cold ipp=1.4m | 0.0183 | 0.0935 | met on the schematic |
| Input-referred noise to 1 GHz, maximum gain, .noise estimate | at most 1 | 0.37891 | uA | ff_hot | 0.27262 | 0.37891 | met on the schematic |
| SignalDetect level at 4 uA, fraction of VDD | at most 0.1 | 5.503e-05 |  | ff_hot ipp=4u | 3.6675e-07 | 5.503e-05 | met on the schematic |
| SignalDetect level at 14 uA, fraction of VDD | at least 0.9 | 1 |  | ff_hot ipp=14u | 1 | 1 | met on the schematic |
| SignalDetect level at 4 uA, mismatch | at most 0.1 | 6.316e-05 |  | ff_hot ipp=4u sample 8 | 3.1054e-07 | 6.316e-05 | met on the schematic |
| SignalDetect level at 14 uA, mismatch | at least 0.9 | 1 |  | ff_hot ipp=14u sample 1 | 1 | 1 | met on the schematic |
| Bias currents within 5% of final after power-down release, dark | at most 2 | 0.089 | us | ss_hot | 0.0656 | 0.089 | met on the schematic |
| Offset loop within 5 mV of final after power-down release, dark | at most 2 | 1.8186 | us | ss_hot | 0.732 | 1.8186 | met on the schematic |
| Supply power while receiving, typical | at most 60 | 51.322 | mW | tt ipp=1.4m | 51.322 | 51.322 | met on the schematic |
| Power-down supply current at 105 C, dark | at most 10 | 2.3865 | uA | ff_hot temp=105 | 0.45772 | 2.3865 | met on the schematic |
| Transimpedance peaking, gain control idle and fully on | at most 2 | 1.9479 | dB | ss_cold idc=0 | 0.31373 | 1.9479 | met on the schematic |
| Gain-control voltage overshoot as data starts, 1.4 mA | at most 25 | 18.322 | % | ss_cold ipp=1.4m | 6.564 | 18.322 | met on the schematic |
| Offset-loop overshoot on an input offset step | at most 25 | 0.78838 | % | ss_cold | 0.26461 | 0.78838 | met on the schematic |
| Bias reference within 5% of final after the supply ramp | at most 2 | 0 | us | tt | 0 | 0 | met on the schematic |
| Supply current after the supply ramp | at least 6 | 21.512 | mA | ss_cold | 21.512 | 44.697 | met on the schematic |
| Model transimpedance against transistors at 14, 140 and 1400 uA | at most 1.5 |  | dB |  |  |  | not measured |
| Sequencer self-checking bench failures | at most 0 |  |  |  |  |  | not measured |
| Sequencer outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Sequencer routing violations | at most 0 |  |  |  |  |  | not measured |
| Sequencer worst setup slack, slow and fast | at least 0 |  | ns |  |  |  | not measured |
| Sequencer worst hold slack, slow and fast | at least 0 |  | ns |  |  |  | not measured |
| Eye height, 1.6 mA | at least 300 | 432.51 | mV | ss_cold ipp=1.6m | 432.51 | 684.29 | met on the schematic (stretch) |
| Eye width, 1.6 mA | at least 0.6 | 0.3306 | UI | ss_cold ipp=1.6m | 0.3306 | 0.8317 | missed on the schematic (stretch) |
| Eye height, 14 uA, 125 C | at least 300 | 465.26 | mV | ss_cold ipp=14u temp=125 | 465.26 | 682.87 | met on the schematic (stretch) |
| Eye width, 14 uA, 125 C | at least 0.6 | 0.8192 | UI | ss_cold ipp=14u temp=125 | 0.8192 | 0.8881 | met on the schematic (stretch) |
| Limiter stage gain, loaded by a stage | at least 3 | 2.5158 |  | ss_cold | 2.5158 | 2.8546 | missed on the schematic |
| Limiter stage bandwidth, loaded by a stage | at least 3.5 | 2.7849 | GHz | ss_hot | 2.7849 | 4.5607 | missed on the schematic |
| Limiter 3 bandwidth, loaded by the CML predriver | at least 3.5 | 3.9473 | GHz | ss_hot | 3.9473 | 6.6076 | met on the schematic |
| SignalDetect level at 12 uA from no swing, fraction of VDD | at least 0.9 | 1 |  | ff_hot ipp=12u | 1 | 1 | met on the schematic |
| SignalDetect level at 4.7 uA after 14 uA, fraction of VDD | at most 0.1 | 5.5001e-05 |  | ff_hot ipp=4.7u | 3.7131e-07 | 5.5001e-05 | met on the schematic |
| Input excursion beyond the supply, 1.6 mA through power-down | at most 0 | 0 | mV | ss_cold | 0 | 0 | met on the schematic |
| Amplifier bandwidth to vo, dark | at least 0.9 | 0.65934 | GHz | ss_hot idc=0 | 0.65934 | 0.84038 | missed on the schematic |
| Input excursion beyond the supply, dark to 1.6 mA | at most 0 | 0 | mV | ss_cold | 0 | 0 | met on the schematic |
| Bit errors from 2 us after the first light, dark to 1.6 mA | at most 0 | 4 |  | ss_cold | 0 | 4 | missed on the schematic |
| Bit errors, 14 uA, 40% to 60% ones | at most 0 | 0 |  | ss_hot ipp=14u | 0 | 0 | met on the schematic |
| Bit errors, 1.4 mA, 40% to 60% ones | at most 0 | 7 |  | ss_cold ipp=1.4m | 7 | 7 | missed on the schematic |
| Eye width, 14 uA, 40% to 60% ones | at least 0.6 | 0.7574 | UI | ss_hot ipp=14u | 0.7574 | 0.8038 | met on the schematic |
| Pulse-width distortion, 1.4 mA, 40% to 60% ones | at most 0.1 | 0.0033 | UI | ss_cold ipp=1.4m | 0.0033 | 0.0033 | met on the schematic |

The drawn cells' own configurations each ended SIGNOFF PASS in run H: DRC in
the kit's KLayout deck and Magic's full rules, LVS, the extraction and the row
below, and for the amplifier the planted layout fault follower_well, caught by
LVS.

| Cell | Row | Limit | Worst | Where | Area |
|---|---|---|---|---|---|
| tia | dark transimpedance alone | 64 dBohm to 68 dBohm | 64.39 dBohm | ff_hot | 88188 um2 |
| agcdet | trip level against the replica threshold | -50 mV to 50 mV | 44.2 mV | ss_hot | 37888 um2 |
| s2d | bandwidth into limiter 1 | at least 1.5 GHz | 1.95 GHz | ss_hot | 8097 um2 |

Run H took 24 min 21 s on 8 cores for the whole of .ci/run and 176 CPU
minutes (175.7 user and 0.6 system), one thread for each ngspice run, counted
by the shell for all of its children. Its longest runs were wakeup (4.8 min to
5.4 min at each corner), acq at ff and 105 C (4.7 min), pd_light (4.3 min and
4.6 min) and acq at ss and -40 C (4.1 min). These are wall times of single
runs while eight ran at once, read from the run folders, and they are a
record, not a timed test. Run I, the same on commit 4a3fd85, whose changes
since f82c959 are documents and the reasons in signoff/pending, gave an
identical table and the same verdicts in 21 min 6 s and 151 CPU minutes
(150.9 user and 0.5 system). Run J, the same on commit 554b606, which adds
the datasheet curve script, waveform saves in wakeup and sd_ramp and
documents since 4a3fd85, again gave an identical table and the same verdicts,
in 24 min 46 s and 177 CPU minutes (175.8 user and 1.1 system).

The drawn cells, from `make layout-png` (amplifier, detector, converter):

![tia](doc/layout_tia.png) ![agcdet](doc/layout_agcdet.png) ![s2d](doc/layout_s2d.png)

![Eye at 14 uA, tt](doc/eye_tt_14u.png)

## 4 Project folders

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, rx_core and rx_top |
| layout/ | the klayout.db script that draws tia, agcdet and s2d |
| rtl/ | the wake-up sequencer in SystemVerilog |
| benches/ | plain ngspice decks, one a bench |
| scripts/ | the eye measurement, pattern generators, synthesis, gate-to-SPICE, finger merging and layout view scripts |
| signoff/ | the sign-off configurations (the receiver, and each drawn cell alone), their locked limits and the list of open items |
| records/ | the configuration of the runs at the crossings of the ranges, kept out of CI |
| make/ | the sequencer's build, the layout and extraction, and the record targets |
| tests/ | pytest tests of the scripts, planted faults and their cases |
| doc/ | design review, design failures and small views of the drawn cells (made by make layout-png) |

## 5 Tools

The project needs ngspice 45, Yosys with read_slang, Magic and netgen, Python 3
with numpy and pytest, a Python with the klayout module (PYTHON_EXE, else
python3), GNU make, and the sky130A kit under PDK_ROOT. It also needs signoff,
the sign-off command installed on the machine, which runs every bench at the
corners and holds every figure to the specification. Only a run whose last line
is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the list of open items in signoff/pending, which CI prints.

| Command | Does |
|---|---|
| make build | synthesises the sequencer and writes its SPICE, and the PRBS7 and mark-density sources |
| make sim | the eye at 14 uA at the typical corner, and build/eye_tt_14u.png |
| make layout | draws build/gds/tia.gds, agcdet.gds and s2d.gds |
| make pex | extracts each drawn cell through `signoff extract` and merges its fingers into build/pex |
| make layout-png | the views doc/layout_tia.png, layout_agcdet.png and layout_s2d.png |
| make test | the pytest tests, then `signoff run` of signoff/tia.toml, agcdet.toml, s2d.toml and magelin.toml, each whole |
| make records | runs kept out of CI: the crossings of the ranges, acquisition and the mark-density eye at the other corners, and the SignalDetect ramp |

CI runs `bash .ci/run`, which installs what it uses, prints signoff/pending,
runs `make test` and prints its own wall and CPU time.
