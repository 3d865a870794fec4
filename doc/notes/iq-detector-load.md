# iq bench: duty detectors that had not settled

## Cause
Each output drives its duty detector's average through 62.5 kOhm into 500 fF (31 ns at tt). The
operating point puts a held clock and so its average at a rail, and in a run of a few ns the
average stays there: 5 uA flows from the clock buffer into the filter, as it never does in the
running loop. For seed 16 at tt (band 7, 0.4404 V, codes 8) I read 50.18% and Q 50.66% over 1 to
2 ns with the averages left at the operating point, and 49.89% and 50.39% with them started at
half the supply. The start-up runs that change band solve their bias again, and at first they
solved the averages too, which put them back on the rails.

## Fix
A start sets the averages' four RC nodes of each detector to half the supply, their settled level
within about 1% of duty, and every later run carries them with the ring, latches and prescalers.
The bench checks that duty_avg still has these nodes, since ngspice ignores an initial condition
on a node that does not exist.
