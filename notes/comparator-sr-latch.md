# comparator: SR latch in place of the clocked latch and keeper

**Seen.** The output stage of the comparator (and of the flash's comparator_f) was a latch
transparent while CLK was high, driven by ya alone, with a clocked keeper. It met the start-state
rule, but it was not the SR latch on the StrongARM outputs that the architecture names, and yb
drove only a dummy load.

**Change.** A cross-coupled NOR pair (p high for "above", n high for "below") is set by ya and
reset by yb or by a clear. The clear is a NOR of ckb, ya and yb, so it is high from the CLK rise
until either side of the StrongARM resolves. A metastable StrongARM keeps both ya and yb low
(low-trip detectors), so the clear holds the latch at "below". When CLK falls, ckb rises two gate
delays before the precharge can pull ya or yb down, so the clear stays off and the latch holds
the digit through precharge. ya and yb see the same gates (one NOR input each in the latch, one
each in the clear), so the dummy load is gone. OP = not n and ON = not p, so while the latch
changes state OP and ON are both high for a gate delay or two and never both low. The stage decode reads DL high with DLN
high as neither "zero" nor "minus", so the overlap only delays the make. The comparator has
44 devices (37 before), and so has comparator_f.

**Figures** (`signoff sim signoff/megaron.toml comparator --corner C`), before and after:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| start_ok | 1 / 1 | 1 / 1 | 1 / 1 |
| hold_ok | 1 / 1 | 1 / 1 | 1 / 1 |
| thr_h_mv | -7.91 / -7.94 | +7.89 / +7.88 | +1.38 / +1.94 |
| thr_l_mv | +7.96 / +7.80 | -7.88 / -7.97 | -1.31 / -0.87 |
| thr_h_cm_mv | -6.66 / -6.68 | -18.84 / -18.84 | -3.14 / -3.09 |
| thr_f0_mv | +10.78 / +10.76 | -10.27 / -10.25 | +4.68 / +4.60 |
| thr_f1_mv | -0.01 / -0.03 | +0.17 / +0.22 | -0.04 / -0.00 |
| thr_f2_mv | -10.80 / -10.80 | +10.34 / +10.36 | -4.71 / -4.67 |
| t_decide_ns | 0.656 / 0.692 | 1.233 / 1.302 | 0.456 / 0.452 |
| q_kick_fc | 1.71 / 1.71 | 1.75 / 1.75 | 1.86 / 1.88 |
| q_kick_cm_fc | 6.84 / 6.83 | 4.85 / 4.86 | 8.92 / 8.92 |
| i_comp_ua | 0.793 / 0.711 | 0.686 / 0.608 | 1.181 / 1.097 |
| i_flash_ua | 3.69 / 3.89 | 3.11 / 3.14 | 5.11 / 5.36 |

The latch's extra gate on ya and yb adds 0.07 ns to the 1 mV decision at ss_cold, well within
the 2 ns budget.
