# CI past its time limit

## 1 Failure

The CI run on a clean clone after the window top and the side latch were
added did not end within 120 minutes. A first CI run on 25 December, with
six simulations at a time, stopped three of its five reads at their
24-minute limit, and the whole march at tt took 79 minutes where it had
taken 46 to 57 on 24 December.

## 2 Cause

The benches had not grown: a 150 ns part of the march at tt took the same
time on commits 0d43274 and 9cfd49c, run side by side. Every bench timed
that day took about 1.6 times as long as on 24 December, and the five marches
(82 to 96 minutes each in the CI run of commit 4586f5e) set the run's length,
three of them starting only after the five reads. With 3.2 GB counted a run,
make also started six simulations instead of seven whenever less than
22.4 GB was free.

## 3 Fix

The offset search caps its step at 20 ps, the read and march benches allow
36 and 110 minutes, make counts 3.1 GB a run, the march runs with device
bypass, and the slice's configuration runs on one core. The CI run of commit
4586f5e, which had the first three, was on course for about 125 minutes when
it was stopped at 108. The last two have had no whole CI run, and the run
time stays open as ci_time in signoff/pending (design review, section 2).
