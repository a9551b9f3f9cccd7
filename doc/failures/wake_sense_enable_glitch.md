# Wake-up read counted right before it was clocked

With the wake-up bench starting from a settled power-down, `signoff sim
signoff/sram16x16.toml wakeup --corner ss_cold --at temp=-40` printed
t_wake_ns = 10.513, which is t_PDCLK itself: the first word was already on
DOUT when the read was clocked.

Cause: in power-down the replica bitline floats down to about 0.2 V, so the
replica detector on VDDP drives SAE high as soon as VDDP ramps. Every sense
amplifier then fired on bitlines that still held their power-down levels,
which follow the stored data, and the output latches took a copy of part of
the array before any access.

Fix: SAE is held low until the clock gate opens. The replica's enable gate is
a NAND of the detector, PCHB and CKEN, so SAE cannot rise while the
precharge is on or before ready, and an NMOS on CLAMP holds SAE at 0 V while
VDDP ramps and sab has not yet risen. The wake-up bench prints the highest
SAE level between PD falling and CKEN rising (sae_before_ready_v). With the
enable gate alone it was 0.33 V at ss_cold; the same run then gave
t_wake_ns = 14.17.
