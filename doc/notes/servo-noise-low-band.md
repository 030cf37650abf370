# Noise figure rises below 2 MHz

The model's curves (`make curves`) put the transistors' noise figure at 1 MHz
at about 7.3 dB in the 50 ohm range and 3.2 dB in the 200 ohm range, against
3.8 and 1.5 dB at 5 MHz. The specification's row is at 5 MHz only, and it is
met there except at fast_hot, which is listed in `signoff/pending`.

A noise run of the noise bench's deck at 1 MHz, made once by hand outside CI
and not repeated by any target, gave the bias block 62% of the output noise
and the servo alone 49%. The servo steers the fold source, whose current
flows into D, so its noise enters the current feedback directly. How it stays
that large a decade above the servo's 90 kHz crossover was not analysed
further. The model leaves the bias block out, so it does not follow the rise.

No change was tried. The rise is stated in the datasheet.
