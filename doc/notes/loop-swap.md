# Swapping the loop's blocks for transistors

The loop was first closed on the behavioural top, then on mixed tops in which one more block group at a time runs on transistors: the dividers, the detector, the prescaler, the output buffer and last the oscillator (bias, fine DAC and DCO core). Every run is at tt, 1.8 V and 27 C with N = 16, starts from preset codes and steps the reference at the first sample of ACQUIRE, so that the divided clock starts 300 ps late, and runs 100 reference cycles past the step. The CPU time covers both passes (the probe and the stepped run), on one thread with one ngspice at a time. The mixed top with no group on transistors differs from the behavioural top only by the kit buffers on the logic inputs, the wire loads and the bridges of the stand-ins.

## Results

| Step | On transistors | Preset band, fine | Phase error at the step | TRACK after the step | LOCK after the step | Locked | Cycles | CPU |
|---|---|---|---|---|---|---|---|---|
| 0 | behavioural top | 6, 156 | 301.2 ps late | 0.19 us | 0.83 us | yes | 138 | 3.7 min |
| 0 | no group | 6, 156 | 299.9 ps late | 0.19 us | 0.83 us | yes | 138 | 7.5 min |
| 1 | dividers | 6, 156 | 297.9 ps late | 0.19 us | 0.83 us | yes | 138 | 16.5 min |
| 2 | dividers, detector | 6, 156 | 298.4 ps late | 0.21 us | 0.85 us | yes | 138 | 17.6 min |
| 3 | dividers, detector, prescaler | 6, 156 | 299.0 ps late | 0.21 us | 0.85 us | yes | 138 | 23.9 min |
| 4 | dividers, detector, prescaler, outbuf | 6, 156 | 297.9 ps late | 0.21 us | 0.85 us | yes | 138 | 19.6 min |

Every run held LOCK from its first assertion to the end. The preset codes of steps 0 to 4 come from the model's tuning law (800.02 MHz at band 6, fine 156).

The commands, from the project root:

```
python3 benches/loop_behavioural.py --folder /tmp/hl_swap/behavioural
python3 benches/loop_swap.py --transistors none --folder /tmp/hl_swap/none
python3 benches/loop_swap.py --transistors dividers --folder /tmp/hl_swap/dividers
python3 benches/loop_swap.py --transistors dividers,detector --folder /tmp/hl_swap/dividers-detector
python3 benches/loop_swap.py --transistors dividers,detector,prescaler --folder /tmp/hl_swap/dividers-detector-prescaler
python3 benches/loop_swap.py --transistors dividers,detector,prescaler,outbuf --folder /tmp/hl_swap/dividers-detector-prescaler-outbuf
```

## Schematics

The blocks were being edited while the swap ran, so each step is tied to the schematics it read, by the first eight digits of their SHA-1.

| Step | div2 | div678 | bbpd | prescaler | outbuf | hasten_analog |
|---|---|---|---|---|---|---|
| 1 | 3f81c31e | 5e1e6a0e | | | | 28f32550 |
| 2 | 3f81c31e | 5e1e6a0e | 5ca8e3aa | | | 28f32550 |
| 3 | 4ef3d6ef | 6333da6d | 5ca8e3aa | 02e02e0e | | 28f32550 |
| 4 | 4ef3d6ef | a8132412 | 5ca8e3aa | 02e02e0e | 5ea98eba | 28f32550 |

## What the swaps changed

The transistor dividers left the loop's course unchanged: the same signs, the same gear shifts and lock at the same reference edge. The transistor detector moved TRACK and LOCK one reference cycle later, and it locks with the divided clock about 20 ps ahead of the buffered reference (the stand-in locks within 3 ps), which is the detector's own offset between its two inputs. Over the last 30 cycles of every run the divided clock's phase spans 29 to 32 ps peak to peak, about three fine LSBs. The prescaler and the output buffer are outside the loop and changed nothing in it.

The CPU time doubled with the dividers on transistors, which switch at the DCO's rate, and grew less with the later groups. A run is well above 10 CPU minutes from step 1 on.
