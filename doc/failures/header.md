# Header: design failures

## 1. Design

The header (xschem/header.sch) switches vdd onto vdds through 4.6 mm of sg13_lv_pmos at L = 0.3 um, drawn as 10 um fingers. Three inverters on vdd drive its gate from pwr. The second one rises slowly (PMOS 0.4 um by 0.7 um), so the 12 um final NMOS turns the switch on softly and the inrush into vdds stays limited. vdds carries no decoupling capacitor of its own, because the strip's 30 pF already sets a 45 ps corner with the 1.5 ohm switch and more charge would slow the wake and raise the inrush.

The table gives the header_drop bench at each corner.

| corner  | header_drop_mv | header_wake_ns | header_off_ua | header_inrush_ma |
|---------|----------------|----------------|---------------|------------------|
| tt      | 10.24          | 5.30           | 0.031         | 49.1             |
| ss_cold | 10.80          | 7.00           | 0.0043        | 35.4             |
| ss_hot  | 14.72          | 11.56          | 1.17          | 30.2             |
| ff_hot  | 9.97           | 4.74           | 8.75          | 57.4             |

## 2. Inrush of 96 mA

The first driver was a plain tapered chain with a 20 um final NMOS and 4.5 mm of switch in 5 um fingers. A scratch deck with the sources and loads of header_drop drew, at ff_hot, a peak of 96 mA from vdd while the switch gate fell to 0.1 V in 2.5 ns. The second inverter now charges the final NMOS's gate slowly, which brought the peak to 57 mA at ff_hot.

## 3. Wake of 37 ns at ss_hot

A weak final NMOS (4 um, L = 0.3 um) also limited the inrush, but the wake took 36.9 ns at ss_hot in that scratch deck. The static drop at 10 mA (14.8 mV) sits just inside the 15 mV window, so the switch gate must come within about 15 mV of vss, and the weak NMOS approached it slowly. A strong final NMOS (12 um, L = 0.13 um) with a slow gate ends the wake by 11.6 ns at ss_hot.

## 4. Leakage of a long final NMOS

A 24 um final NMOS at L = 0.3 um raised the off-current at ff_hot to 10.1 uA. At ff_hot the lv NMOS leaks 55 nA/um at L = 0.3 um against 11 nA/um at L = 0.13 um (scratch operating point at 1.32 V), so the final NMOS stays at L = 0.13 um.

## 5. Off-current above its 8.5 uA budget

At L = 0.3 um the product of on-resistance at ss_hot and off-current at ff_hot is fixed by the device. For 10 um fingers it is 6.77 kohm.um times 1.87 nA/um (scratch operating points), which allows 15 mV at 10 mA and 8.5 uA together only with no margin and no driver leakage. The drop is kept below 15 mV, because the wake window of step 2 needs it, and the off-current lies about 3% above the header's share of the sleep budget. The attempts are listed below (header_drop deck).

| switch                 | drop at ss_hot | wake at ss_hot | off at ff_hot |
|------------------------|----------------|----------------|---------------|
| 4.5 mm, 5 um fingers   | 14.79 mV       | 11.54 ns       | 8.92 uA       |
| 4.5 mm, 10 um fingers  | 15.05 mV       | 12.81 ns       | 8.56 uA       |
| 4.6 mm, 10 um fingers  | 14.72 mV       | 11.56 ns       | 8.75 uA       |

Fingers wider than 10 um leak several times less in the model (0.42 nA/um at 25 um), but they lie beyond the pcell's 10 um maximum and were not used. The synthesised sequencer leaks 0.96 uA at ff_hot (scratch transient with en low and clk_seq open), so the header and the always-on logic together stay well inside the 13 uA sleep target.
