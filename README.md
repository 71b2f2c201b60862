# Magelin

Magelin is a 1.25 Gb/s optical receiver front end for SKY130. Photodiode current
goes in, and limited CML data and a SignalDetect flag come out. The eye stays open
from 14 uA to 1.4 mA peak-to-peak input because automatic gain control acts
inside the transimpedance feedback. It is a hard macro with a power-down pin and
a defined wake-up, built from hand-written SPICE blocks on nfet_01v8, pfet_01v8,
res_high_po and cap_mim_m3_1, and a synthesised sequencer on sky130_fd_sc_hd.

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
output.

## 2 Ports

The macro rx_top has the ports below.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V, one domain |
| iin | input | photodiode anode, photocurrent flows into the pin |
| outp, outn | output | CML data, 50 ohm back-terminated, for 50 ohm to VDD at the far end |
| sd | output | SignalDetect, CMOS level |
| pd | input | power-down, active high, asynchronous |
| clk | input | 50 MHz sequencer clock |

## 3 Results

RESULTS_TABLE

## 4 Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, rx_core and rx_top |
| rtl/ | the wake-up sequencer in SystemVerilog |
| benches/ | plain ngspice decks, one a bench |
| scripts/ | the eye measurement, pattern generator, synthesis and gate-to-SPICE scripts |
| signoff/ | the sign-off configuration, its locked limits and the list of open items |
| tests/ | pytest tests of the scripts, planted faults and their cases |
| doc/ | design review and design failures |

## 4 Tools

The project needs ngspice 45, Yosys with read_slang, Python 3 with numpy and
pytest, GNU make, and the sky130A kit under PDK_ROOT. It also needs signoff,
the sign-off command installed on the machine, which runs every bench at the
corners and holds every figure to the specification. Only a run whose last line
is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the list of open items in signoff/pending, which CI prints.

| Command | Does |
|---|---|
| make build | synthesises the sequencer and writes its SPICE, and the PRBS7 source |
| make sim | the eye at 14 uA at the typical corner, and build/eye_tt_14u.png |
| make test | the pytest tests, then `signoff run signoff/magelin.toml` whole |

CI runs `bash .ci/run`, which installs what it uses, prints signoff/pending and
runs `make test`.
