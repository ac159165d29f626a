# Loop model: relock past 2 us with the target half an LSB between codes

In the model bench's relock runs (`signoff sim signoff/hasten.toml model --corner ss`), most of the 144 relocks at a corner took 1.1 to 1.7 us from the returning reference edge to lock. A few took 1.9 to 2.1 us, and at ss one relock at N = 12 with the integrator held near 128.5 had not locked 2.45 us after the return, when the next dropout began.

Cause: the lock detector refuses a 32-cycle window with a fourth run of one sign in a row, the pattern it takes for the detector's false point. With the model's target exactly half an LSB between two fine codes, the true limit cycle alternates the sign every cycle. In the slow case the signs in TRACK held chains of four or five runs of one about every 20 cycles (runs 3 3 1 1 2 2 1 1 1 1 1 2 2 1 1 1 ...), so nearly every window was refused while the loop was in lock. The others relocked in time because their limit cycle had drifted off the alternating pattern within a window or two.

Fix: none in the model, which is right to place the target anywhere within an LSB. The rule is the logic's (ONES_LIMIT in hasten_ctrl), and the relock row stays unmet until it is settled there.
