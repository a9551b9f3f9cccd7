# sram16x16: 16-word by 16-bit 10T SRAM macro on IHP SG13G2

## 1 Design

sram16x16 is a synchronous single-port SRAM of 16 words by 16 bits for a
power-management chip, built at transistor level from the sg13_lv devices of
IHP SG13G2 for 1.08 to 1.32 V and -40 to 85 C. Every word is one row of 16
differential-read 10T cells. A cell writes through its 6T core on WWL and reads
through two NMOS stacks on RWL, one gated by each storage node, so a read
discharges BL or BLB without touching the storage nodes. Every column has its
own precharge, write driver, latch sense amplifier and output latch, and a
replica column times the sense amplifiers.

The periphery runs from VDDP, which an on-macro PMOS header switches from VDD.
In power-down the header is off, VDDP is discharged to 0 V, the array stays on
VDDA, every wordline is clamped low, the precharge gates are held off and
DOUT is forced low, all from a small always-on part on VDD. A MATS+ self-test,
the only logic of the macro, runs while TEST is high and reports on DONE and
PASS.

```
            CLK EN WE ADDR DIN         TEST           PD
                 |                       |             |
          +------v-----------------------v---+   +-----v---------------+
          | sram_bist: port mux, MATS+ march |   | sram_power (VDD)    |
          +------+---------------------------+   | header, VDDP        |
                 |                               | discharge, ready,   |
          +------v----------------------+        | clamps, isolation,  |
          | sram_control: clock gate,   |<-------| precharge hold      |
          | registers, RDP WRP PCHOFF   |        +---+---------+-------+
          +---+-------------------+-----+            |         |
              |                   |                 PCHB     CLAMP, ISO
   +----------v--------+   +------v--------------------v--------+
   | sram_decoder      |   | sram_precharge, sram_write_driver   |
   | RWL/WWL drivers   |   | (16 columns)                        |
   +------+------------+   +------+-------------------------------+
          | RWL WWL (clamped by sram_wl_clamp)    | BL BLB
   +------v-----------------------------------------v--+   +-------------+
   | sram_array: 16 x 16 sram_bitcell on VDDA          |   | sram_replica|
   +-----------------------------------------------+---+   +------+------+
                                                   |              | SAE
                         +-------------------------v--------------v-+
                         | sram_sense_amp, sram_dout (16 columns)   |---> DOUT
                         +------------------------------------------+
```

## 2 Ports

The macro has the ports below. A rising CLK edge samples EN, WE, ADDR and DIN
and starts one access.

| Port | Direction | Function |
|---|---|---|
| CLK | in | Rising edge starts an access |
| EN | in | Access enable. EN must be low at every CLK edge from PD rising until t_PDCLK after PD falls |
| WE | in | High writes DIN, low reads |
| ADDR[3:0] | in | Word address |
| DIN[15:0] | in | Write data |
| DOUT[15:0] | out | Read data, held until the next read, low in power-down |
| PD | in | Power-down, asynchronous, active high |
| TEST | in | High runs the march, low holds the self-test logic in reset |
| DONE | out | March finished |
| PASS | out | March passed, valid while DONE is high |
| VDD | supply | Periphery and always-on logic, 1.08 to 1.32 V |
| VDDA | supply | Array, equal to VDD in operation, down to 0.7 V in power-down |
| VSS | ground | Common ground |

t_PDCLK is 10.5 ns, the first access edge of the wake-up testbench.

## 3 Results

RESULTS_TABLE

## 4 Sign-off

The project is judged by `signoff`, a sign-off command that the project needs
and that is installed on the development machines (`signoff help`). Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
item that failed is listed in signoff/pending, with its reason. The limits are
the specification's, in the project's copy of the locked file
signoff/sram16x16.limits.toml, which `signoff run` compares with the lock.

## 5 Set-up and use

Two commands do all the set-up on a fresh machine with the kit, ngspice, Yosys
and signoff installed. The first runs the main job, the read bench at the
typical corner, and the second passes the tests that CI runs:

```
make read
bash .ci/run
```

`make` synthesises the self-test logic to kit cells (build/sram_bist.sp) and
checks that the generated netlists and decks match their generators
(spice/generate.py, benches/generate.py). `make test` runs the project's own
tests, and `make signoff` runs `signoff run` on every configuration in
signoff/.
