# Loop run killed for memory

The first closed transistor loop at typical (`signoff sim ... loop --corner tt`) ran 45 minutes and then
ended with exit -9, with no figure. The kernel log showed the out-of-memory killer. At the same time a
whole sign-off run had started 16 line sweeps, and each ngspice process with the line held about 1.5 GB
(the loop about 2 GB, measured with `/usr/bin/time -v` on a 15 ns run). Most of that is the SKY130 model
data of about 2000 instances, so it does not shrink with fewer saved vectors.

- The line sweep decks now save only the two taps and the supply, and the sweep runs one simulation at a
  time, so a whole sign-off run keeps at most about ten of these processes alive on 24 GB.
- The loop bench sweeps only the bands that can hold 1.25 ns (four at typical) to find its lock point.
