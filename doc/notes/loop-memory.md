# Loop run killed for memory

The first closed transistor loop at typical (`signoff sim ... loop --corner tt`) ran 45 minutes and then
ended with exit -9, with no figure. The kernel log showed the out-of-memory killer. At the same time a
whole sign-off run had started 16 line sweeps, and each ngspice process with the line held about 1.5 GB
(the loop about 2 GB, measured with `/usr/bin/time -v` on a 15 ns run). Most of that is the SKY130 model
data of about 2000 instances, so it does not shrink with fewer saved vectors.

- The line sweep decks now save only the two taps and the supply, and the sweep runs one simulation at a
  time, so a whole sign-off run keeps at most about ten of these processes alive on 24 GB.
- The loop bench sweeps only the bands that can hold 1.25 ns (four at typical) to find its lock point.

## Release 0.2: six loop decks at once

With the period step the loop bench runs two decks a corner side by side, and the first full set of
runs of release 0.2 (loop at tt, ss and ff, each with its two decks and two model sweeps, beside the
blocks bench at ss and ff with four bands at a time and a pytest run) lost five of its six decks to the
out-of-memory killer after about 20 CPU minutes. Each loop deck holds about 1.9 GB from its start
(`dmesg`: anon-rss 1.88 to 1.98 GB), each line deck about 0.7 GB.

- A line deck holds about 1.45 GB (the 0.7 GB read first was a single-stage sizing deck). A first
  clean-clone run with two bands at a time a corner and the model sweep beside the decks passed 23 GB
  and lost a loop deck again.
- The blocks bench now runs one band at a time, and the loop bench sweeps the model's codes before its
  two decks start, so a sign-off run holds at most about 6 x 2.0 + 3 x 1.45 GB, near 16.5 GB, once
  the decks run, and about 15 GB while the lock-point sweeps run beside the blocks benches.
- Tests never run beside a sign-off run; `make ci` runs them first.
