# SIAL-Front

SIAL-Front is a hard macro for a wearable optical heart-rate chip on IHP SG13G2. It is a fully differential
current buffer that holds the two terminals of a 10 pF photodiode at about 0.25 V and hands the photocurrent, with
unity gain, to a next stage whose two inputs sit at 0.6 V. It is built on the double negative-feedback current
buffer: an auxiliary amplifier drives the gate of each common-gate input device, and a shunt-shunt loop through a
folded level shifter drains the signal current into a PMOS common-source device, whose copies feed cross-coupled
output mirrors. No compensation capacitor is used. The macro has a self-biased reference with start-up and a ready
flag, a signed 5-bit trim DAC, and a power-down pin.

```
   trim4..trim0  pd                                  ready
        |        |     +-----------+  en, en_b, clamp  |
        +--------+---->| sial_ctrl |-------------------+------------------------+
                       +-----+-----+  sel, selb        |                        |
                             |                   +-----+-----+  vbn vbp vcg ref |
                             |                   | sial_bias |------------------+
                             v                   +-----------+                  |
   inp o---+-------+---> sial_dac (trim current into inp / inn) <-- vbp         |
           |       |                                                            |
         10 pF     +---> sial_aux (inp, ref, inn -> gp, gn) <-- ref, vbp -------+
   (photo- |       |                 | gp, gn                                   |
   diode)  |       +---> sial_core: M1, IB1, folded M2, sinks, clamps <---------+
           |       |                 | sp, sn (M3 gates, about 4 pF each)
   inn o---+-------+---> sial_mirror: M3 (drains on inp, inn), M4, M5,
                         cross-coupled NMOS mirrors ---------------> outp, outn (0.6 V, 1 pF)
```

## Results

RESULTS_TABLE

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, 0 V |
| inp, inn | input | photodiode anode and cathode, held at about 0.25 V |
| outp, outn | output | current into the next stage, which holds them at 0.6 V |
| pd | input | power-down, active high, CMOS levels |
| trim4..trim0 | input | signed two's-complement trim code c from -16 to 15 |

Currents are positive into inp and inn and positive out of outp and outn into the load. A photocurrent I that
enters inp and leaves inn gives I(outp) - I(outn) = 2I. The trim DAC adds (50 c + 25) nA to I(inp) - I(inn) at
the nominal bias, and its step follows the die's bias current.

## Blocks

| Cell | File | Contents |
|---|---|---|
| sial_core | cells/sial_core.sp | M1 common-gate inputs, IB1 fold sources, M2 level shifters, sp and input sinks, clamps, power-down switches |
| sial_mirror | cells/sial_mirror.sp | M3 shunt devices, M4 and M5 copies, NMOS output mirrors |
| sial_aux | cells/sial_aux.sp | three-input auxiliary amplifier, composite-cascode split load, resistive CMFB |
| sial_bias | cells/sial_bias.sp | Vgs/R reference with start-up, bias lines with precharge, ready flag |
| sial_dac | cells/sial_dac.sp | steering trim DAC, 25 to 400 nA binary weights |
| sial_ctrl | cells/sial_ctrl.sv, cells/sial_ctrl.sp | control logic; the SPICE netlist is generated from the RTL by scripts/ctrl_netlist.py |
| sial_front | cells/sial_front.sp | top level, wiring only |

Every cell is hand-written SPICE except cells/sial_ctrl.sp, which is generated. The trim procedure is
trim/sial_trim.py. It picks the code from one offset measurement at code 0, scaling the 50 nA step by the die's
supply current against nominal, and clips at -16 and 15.

## Running

On a fresh machine with the tools below, from the project folder:

```
make func     # the main job: the whole macro's func bench at tt (signoff sim signoff/sial_front.toml func --corner tt)
make test     # the tests: the trim procedure's tests and the check that sial_ctrl.sp matches its RTL
```

`make signoff` runs `signoff run signoff/sial_front.toml`, every bench at every corner with the mismatch samples,
and `.ci/run` does that after the tests and prints `signoff/pending`, the list of what is not met yet.

The project needs ngspice 45 with the PSP OSDI models of the kit, the IHP SG13G2 kit under `$PDK_ROOT`, Yosys with
`read_slang`, Python 3 with pytest, and `signoff`, the project's sign-off tool. Only a last line of SIGNOFF PASS
from `signoff run` means the macro is signed off; SIGNOFF OPEN means every failing item is on the pending list.

CI_TIME
