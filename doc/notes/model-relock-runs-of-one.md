# Loop model: relock past 2 us with the target half an LSB between codes

In the model bench's relock runs (`signoff sim signoff/hasten.toml model --corner ss`), most of the 144 relocks at a corner took 1.1 to 1.7 us from the returning reference edge to lock. A few took 1.9 to 2.1 us, and at ss one relock at N = 12 with the integrator held near 128.5 had not locked 2.45 us after the return, when the next dropout began.

Cause: the lock detector refused a 32-cycle window with a fourth run of one sign in a row, the pattern it takes for the detector's false point. With the model's target exactly half an LSB between two fine codes, the true limit cycle alternates the sign nearly every cycle. In the slow case the signs in TRACK held chains of four or five runs of one about every 20 cycles (runs 3 3 1 1 2 2 1 1 1 1 1 2 2 1 1 1 ...), so nearly every window was refused while the loop was in lock. The others relocked in time because their limit cycle had drifted off the alternating pattern within a window or two.

Fix: the lock window now allows chains of up to 15 runs of one (LOCK_ONES_LIMIT = 16 in hasten_ctrl), and the cold-start gear rule keeps its limit of 4 as a separate parameter. The value comes from the logic bench's sign statistics (`+case=ones_stats`), which found chains of at most 11 in true lock over 32 target positions at 5 and 10 ps per LSB with up to 4.2 ps of timing noise on the sample, against 30 in every window at the false point. The Control logic page has the figures under Lock, loss and re-centring. The behavioural loop without noise shows no chain longer than one at any position, 120.5 included, so the model's denser chains come from something that loop lacks, which was not traced. The logic case r4_half_lsb plays the runs listed above in TRACK; it never locks with the old limit and locks after 37 signs with the new one. With the new limit, `signoff sim signoff/hasten.toml model --corner ss` (schematic blocks, co-simulated RTL, 21.7 CPU minutes) gave relock_us = 1.93 against 2 us. 143 of its 144 relocks took 1.11 to 1.51 us, and the slowest was one at N = 16 with the integrator held near 16.6. At N = 12 with the integrator held near 128.5, where one relock had missed, the 16 relocks took 1.15 to 1.37 us. The bench was not rerun at tt or ff.
