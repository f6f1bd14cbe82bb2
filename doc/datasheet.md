# Orcham match row

Orcham is one row of a Hamming-distance match array for an always-on image sensor, on SKY130 at 1.8 V. A search tells the wake-up logic whether the 16-bit signature held in the row lies within a distance R (0 to 15) of the live word. The row decides in the voltage domain. Sixteen XOR-driven unit capacitors, fifteen thermometer-coded reference capacitors and a half-unit offset capacitor share a floating node (fg), and a clocked neuron CMOS inverter compares fg with its own auto-zeroed trip point. A PMOS-input StrongARM latch resolves the inverter output against a replica inverter's trip point and holds the decision in an SR latch.

A search moves fg away from the trip point by

    dV = (R - D + 0.5) * VDD * Cu / Ctot,    Ctot = 31.5 Cu + Cpar

where D is the Hamming distance. D <= R leaves fg at least half a step above the trip point (match = 1) and D >= R + 1 at least half a step below it (match = 0). The capacitor array, fg, the inverters and the reset switch form the drawn core. The plate drivers and the latch are schematics in this release.

```
 host  --- orcham_logic (10 MHz, gated) ---+--- sw1 sw2 sw3 sw4 (shared by the rows of an array)
                |  stored[15:0] live[15:0] ref[14:0]
                v
 16 x xor_driver     15 x ref_driver     ref_driver (code tied high)
        | bd[15:0]          | br[14:0]          | bo
        +-------------------+-------------------+
        |  cap_array, 63 sub-units, Cu = 10.8 fF drawn
        fg
        |
  az_inverter: main and replica inverters, reset switch, equalize switch
        | inv_out          | inv_ref
  sa_latch (sw4) ---> match, match_b ---> orcham_logic ---> host
```

## Pins

### Row (orcham_row)

| Pin | Direction | Function |
|---|---|---|
| stored[15:0] | in | stored signature, from orcham_logic |
| live[15:0] | in | live word captured at start |
| ref[14:0] | in | thermometer code of R, ref[i] = 1 for i < R |
| sw1 | in | powers the inverters; with sw2 low it closes the reset switch (auto-zero) |
| sw2 | in | low during the hold ticks of an auto-zero, high otherwise |
| sw3 | in | applies the plates; with sw1 it also shorts inv_out to inv_ref (equalize) |
| sw4 | in | fires the StrongARM |
| match, match_b | out | decision of the last fire, held until the next |
| VDD, VSS | supply | 1.62 to 1.98 V |

Every input is a full-swing CMOS level from the kit's standard cells.

### Logic (orcham_logic)

PINS_LOGIC

## Timing

The sequencer runs from a 10 MHz clock (a 100 ns tick) behind a clock gate, so it draws clock power only during a search or an auto-zero.

| Step | Ticks | sw1 | sw2 | sw3 | sw4 | What the row does |
|---|---|---|---|---|---|---|
| idle | any | 0 | 1 | 0 | 0 | inverters unpowered, reset switch open, plates at rest |
| auto-zero | 1 | 1 | 1 | 0 | 0 | inverters powered |
| | 4 (16 after reset) | 1 | 0 | 0 | 0 | reset switch closed, fg settles to the trip point |
| | 1 | 1 | 1 | 0 | 0 | reset switch opens while the inverter still drives inv_out |
| equalize | 1 | 1 | 1 | 1 | 0 | plates move, inv_out shorted to inv_ref |
| amplify | 2 | 0 | 1 | 1 | 0 | inv_out leaves the trip point by the inverter's gain times dV |
| fire | 1 | 0 | 1 | 1 | 1 | StrongARM decides, then sw3 and sw4 fall together |

A search therefore takes 4 ticks (400 ns), and an auto-zero 6 ticks (18 after reset). done rises on the tick after fire, when match holds the new decision. At 100 kS/s a search starts every 10 us.

### Host rules

- Pulse refresh at least every 160 us while the row is in use. The sequencer auto-zeroes before a search when 16 searches have passed since the last auto-zero or a refresh pulse came since then, and a refresh while idle starts an auto-zero at once.
- After a pause of more than 160 us with no refresh, reset the sequencer (rst_n) before the next search. The first auto-zero after reset holds the reset switch for 16 ticks.
- stored and the distance code may be written at any time. A write made between start and the fall of sw3 is held and lands after it, so a search never sees its plates move. Write while busy is low to have the new values used by the next search.
- Raise start for one tick per search, no earlier than the fire tick of the search it follows.

## Operating conditions

| Parameter | Min | Typ | Max |
|---|---|---|---|
| Supply VDD | 1.62 V | 1.8 V | 1.98 V |
| Temperature | 0 C | 27 C | 70 C |
| Clock | | 10 MHz | 10 MHz |
| Search rate | | | 100 kS/s |
| Refresh interval | | | 160 us |

CHARACTERISTICS

ERROR_BUDGET

AREA_POWER

PLOTS
