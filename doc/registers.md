# renquad_ctrl registers

The register port runs on clk_div, which the IP exports. A write takes place at the rising edge of clk_div while reg_we is high. reg_rdata is registered, so it shows the register that reg_addr selected at the previous edge. Bits not listed read as 0, addresses 10 to 15 read as 0, and writes to read-only registers are ignored.

| Address | Name | Access | Bits | Reset | Contents |
|---|---|---|---|---|---|
| 0 | CTRL | read/write | 0 | 0 | override: band and fine code are taken from BAND and FINE |
| 1 | BAND | read/write | 3:0 | 0 | forced band, 0 to 9 (a larger value is stored as 9) |
| 2 | FINE | read/write | 5:0 | 0 | forced fine code, 0 to 63 |
| 3 | STATUS | read only | 0 | 0 | locked |
| | | | 1 | 0 | cal_done |
| | | | 2 | 0 | cal_fail |
| 4 | FINE_CODE | read only | 5:0 | 0 | fine code driving fine_therm |
| 5 | BAND_CODE | read only | 3:0 | 0 | band driving band_therm |
| 6 | TRIM1 | read/write | 4:0 | 16 | drives trim1 |
| 7 | TRIM2 | read/write | 4:0 | 16 | drives trim2 |
| 8 | TRIM3 | read/write | 4:0 | 16 | drives trim3 |
| 9 | TRIM4 | read/write | 4:0 | 16 | drives trim4 |

## Integrator

At every rising edge of clk_div the fine code moves up by one when decision is 1 and down by one when it is 0, and it stays within 0 to 63. The decision present before an edge is acted on at that edge, which gives the loop exactly one cycle of latency. fine_therm and band_therm are loaded as thermometers from the next code and leave flops directly, so an integrator step changes exactly one fine bit. The band changes only through the override in this release.

## Override

Setting CTRL bit 0 forces the band and fine code from BAND and FINE at every edge, starting with the edge after the write, whatever the decision. BAND and FINE can be rewritten while the override is set and the codes follow at the next edge. Clearing the bit releases the integrator from exactly the forced code, and the first step is taken at the edge after the write that cleared it.

A typical open-loop sequence is:

- write BAND, then FINE
- write 1 to CTRL and wait one cycle for the codes to load
- write 0 to CTRL to close the loop from that point

## Lock flag

Every integrator cycle is marked as a reversal when its decision differs from the previous one. locked is asserted at the edge where the last sixteen cycles hold eight reversals, and it stays asserted until reset or until the override is set. The override also clears the reversal history, so counting starts afresh after release.

## Reset

rst_n is asserted asynchronously and released through two flops on clk_div. Every register and output takes its reset value at once, and the first integrator step is taken at the third rising edge after rst_n goes high. qsel, qswap, qen, cal_done and cal_fail are held at 0 in this release.
