# DAC bench: the DC sweep needs a tighter reltol

At the default reltol of 1e-3 the DC sweep of the 256 codes accepts each point within about
1.4 mV at vtune, half an LSB. A scratch sweep showed isolated DNL steps of -0.15 and +0.09 LSB at
codes 230 and 231 that moved with the tolerance and vanished at reltol 1e-4, where every point agrees
with a 1e-5 sweep within 0.001 LSB. The bench sets reltol to 1e-4 for the sweep and back to 1e-3 for
the transient.
