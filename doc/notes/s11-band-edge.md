# S11 bench left out the 40 MHz point

The s11 bench took the worst S11 with `meas ac ... max s11 from=1meg to=40meg`.
That measure left out the last sweep point, 40 MHz, so the figure came from
38.4 MHz at most. S11 is worst at the top of
the band in both ranges, and at typical the bench printed -19.54 and -18.42 dB
where 40 MHz gives -19.11 and -17.87 dB.

The model bench, which computes its own transistor S11 over the same band,
showed the difference. The sweep now covers exactly the band (1 to 40 MHz)
and the measure takes the largest value over the whole sweep, so both ends
are included.
