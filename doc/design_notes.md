# Design notes

Each note records a design failure met while Jarcap was built, with its cause and the fix. Figures are from the
schematic unless a note says otherwise.

## Op-amp

**Input pair headroom at ss_cold.** A pair at L = 0.5 um left only 0.12 V across the tail source at ss, 1.62 V,
-40 C with the inputs at 0.3 V, because the PMOS needs 1.1 to 1.25 V of Vsg there. The pair was changed to
L = 0.35 um and 160 um a side, so it runs in weak inversion and leaves 0.2 V.

**Slew rate against GBW.** A pair in weak inversion gives about 0.5 V/us of slew per MHz of GBW, so 15 V/us and
12 MHz could not both be met. Source degeneration of 2.6 kOhm a side lowers gm to about nine times the drain current
over 1 V, which costs about 50 mV of headroom.

**Gain.** With L = 0.25 um fingers the pair's output conductance held the gain to 64 dB. Longer channels (L = 0.35 um
for the pair, 3 um for the mirror, 1 um for the second stage) raised it to 75 dB.

**Reset phase margin.** On the reset network (about 7 pF behind 420 Ohm) the first compensation gave 55.6 deg.
Rz was raised from 1.4 to 4.3 kOhm, which gives 66 deg in the op-amp's own deck.

**Long, narrow PMOS.** A pfet_01v8 of W = 0.42 um and L = 20 um stops ngspice at ss with the BSIM error "Pclm not
positive". The start-up pull-up stack uses L = 8 um devices instead.

## Bias

**Start from leakage.** With the start-up branch cut, the reference still started from junction leakage on the 1 ms
ramp at tt and ff, so its start-up time was set by leakage and not by the branch. A 1 MOhm res_high_po shunt on VN
holds the off state. With the shunt, ss_cold then stuck at 0.15 uA on the 1 ms ramp until the start-up sink Nsk was
cut from W = 10 um to 1 um.

**Initial conditions in the start-up deck.** `.ic` applies to every transient of a deck, so the forced-on values are
parameters that the ramp runs set to 0 V. Vectors do not carry across `tran` plots, so the deck keeps its currents
in control variables.

## Switches

**Gate-driven current limiter.** Switching the gate or drain of the VREFN current source kicked the bias node Vb
(48 mV with 0.9 pF on it), so the ramp started fast and then slowed. A series NMOS switch in front of a source with a
fixed gate, and about 7 pF on Vb, fixed most of it. Code 1 still ramps about 25 % slower than code 255.

**Width-scaled sources.** Sources scaled by width against a narrow diode mirrored badly (a W = 61 um device carried
three times more current per um), and the small bits ramped in 125 ns at ss where the MSB took 78 ns. Every source is
now built from copies of the diode's own unit.

**Self-biased ramp reference.** A Vgs/R reference meant to track the corners could not run at 1.62 V and -40 C,
where it needs about 1.2 V for the PMOS plus 0.7 V for the NMOS. The ramp current comes from a res_high_po from VDD.

**F-OUT dead band at ss_cold.** A standard-Vt transmission gate for F-OUT (NMOS 4 um, PMOS 8 um) reached 32 kOhm near
OUT = 0.8 V at 1.62 V and -40 C, where neither device has enough overdrive. It uses low-Vt devices with the PMOS well
on OUT, which gives 1.1 kOhm at that point.

**Reset switch size.** W = 1.5 um gave 686 Ohm at tt. W = 2.2 um meets 500 Ohm at tt, but then its channel charge,
about half of it gate overlap, puts 0.80 mV on OUT against the 0.5 mV allocation.
