# renquad_ctrl registers

renquad_ctrl runs on clk_div and holds the loop's codes, its band search, the lock flags and the quadrature trim calibration. The register port is synchronous to clk_div, which the IP exports. A write takes place at the rising edge of clk_div while reg_we is high. reg_rdata is registered, so it shows the register that reg_addr selected at the previous edge, with the contents it had before that edge. Bits not listed read as 0, addresses 14 and 15 read as 0, and writes to read-only registers are ignored.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk_div | in | divided clock, 50 to 100 MHz, stopped while div_rst is high |
| rst_n | in | reset, active low, asynchronous, released through two flops |
| div_rst | in | divider reset from the gate's sequencer, active high, asynchronous |
| one_period | in | harmonic cell output, asynchronous, 1 while the line holds one period |
| decision | in | decision register, 1 for "increase the delay" |
| qcmp | in | quadrature sensor comparator |
| reg_we, reg_addr[3:0], reg_wdata[7:0] | in | register port, sampled at the rising edge of clk_div |
| reg_rdata[7:0] | out | register read data |
| fine_therm[62:0], band_therm[8:0] | out | line codes as thermometers |
| trim1 to trim4 [4:0] | out | stage trims |
| qsel[1:0], qswap, qen | out | sensor pair, swap and enable |
| restart | out | search restart request to the gate, high from the restart edge until div_rst |
| locked, cal_done, cal_fail | out | lock and calibration flags |

Every output comes straight from a flop on clk_div. In the ngspice wrapper (renquad_ctrl_cosim) restart is output bit 107, after reg_rdata.

| Address | Name | Access | Bits | Reset | Contents |
|---|---|---|---|---|---|
| 0 | CTRL | read/write | 0 | 0 | override: band and fine code are taken from BAND and FINE |
| | | write 1 | 1 | 0 | calibrate: requests a quadrature trim calibration, reads 1 until it starts |
| | | write 1 | 2 | 0 | restart: restarts the band search from band 0 through the gate's drain, reads 1 for one cycle |
| | | write 1 | 3 | 0 | clears STATUS bit 7, reads 0 |
| 1 | BAND | read/write | 3:0 | 0 | forced band, 0 to 9 (a larger value is stored as 9) |
| 2 | FINE | read/write | 5:0 | 0 | forced fine code, 0 to 63 |
| 3 | STATUS | read only | 0 | 0 | locked |
| | | | 1 | 0 | cal_done |
| | | | 2 | 0 | cal_fail |
| | | | 3 | 0 | calibration running |
| | | | 6:4 | 0 | loop mode (see below) |
| | | | 7 | 0 | harmonic restart: the harmonic check has restarted the search since reset or the last clear |
| 4 | FINE_CODE | read only | 5:0 | 0 | fine code driving fine_therm |
| 5 | BAND_CODE | read only | 3:0 | 0 | band driving band_therm |
| 6 | TRIM1 | read/write | 4:0 | 16 | drives trim1 (stage S1) |
| 7 | TRIM2 | read/write | 4:0 | 16 | drives trim2 (stage S2) |
| 8 | TRIM3 | read/write | 4:0 | 16 | drives trim3 (stage S3) |
| 9 | TRIM4 | read/write | 4:0 | 16 | drives trim4 (stage S4) |
| 10 | TABLE_INDEX | read/write | 4:0 | 0 | restart table entry, 0 to 17 (a larger value is stored as 17) |
| 11 | TABLE_DATA | read/write | 5:0 | see below | restart code at TABLE_INDEX; a write advances TABLE_INDEX, wrapping from 17 to 0 |
| 12 | CAL_WAIT | read/write | 7:0 | 32 | clk_div cycles from a qen rise to the first comparator strobe that is used |
| 13 | RESTARTS | read only | 7:0 | 0 | searches restarted by loss of lock (range end or harmonic check), saturating at 255 |

| Loop mode | Value |
|---|---|
| start-up wait | 0 |
| probing code 0 | 1 |
| probing code 63 | 2 |
| binary search | 3 |
| tracking (also while the override is set) | 4 |

## Restart table

Entries 0 to 8 hold the code in band b+1 that restarts tracking when band b saturates at code 63 (entry b). Entries 9 to 17 hold the code in band b that restarts tracking when band b+1 saturates at code 0 (entry 9+b). The reset values are 15 for the moves up and 48 for the moves down, which put the new code at the equal delay of a 15-code overlap. On transistors the overlap is 16 to 27 codes, so the logic fits each entry to its own line.

- A band move in tracking starts a settling window of 32 tracking cycles for the entry it used, which covers a walk of about 30 codes from a wrong entry.
- The first decision after the move was made on the old band's code, so it is not compared.
- At the first decision that differs from the one before it, fine_code (the code that decision was made on) is written to the entry. It lies within one code of the lock point, which a slow drift leaves next to the equal delay.
- Another band move starts a new window. The override, a search restart, loss of lock, the wake edge and any write to TABLE_DATA end the window with the entry left alone. A reversal later than the 32nd tracking cycle is not used either.

The first move of a pair therefore lands where the reset value puts it and walks to the lock, and later moves of that pair land within about a code of it. The register port can still write the table, for example 0 to TABLE_INDEX and then 18 codes to TABLE_DATA. A write on the edge of a reversal wins over the learned code. The cold search does not fill the table.

## Start-up and band search

rst_n is asserted asynchronously and released through two flops on clk_div, so the first active edge is the third after rst_n rises. The codes then stay at band 0 code 0 for four cycles while the detector's reference and the line settle, and the search begins. decision = 1 means "increase the delay".

- Code 0 of each band is probed upward while the decision is "decrease".
- At the first "increase", code 63 of that band is probed, moving up one band at a time while the decision is still "increase".
- At the first "decrease" (or at band 9), a binary search over the fine code runs in that band. Each of the six trials keeps its bit when the decision is "increase".
- Tracking starts from the code the search found.

A probe takes one cycle, because the decision at an edge was made on the code set at the edge before. A cold start therefore takes at most 2 + 4 + 10 + 10 + 6 cycles before tracking begins.

## Tracking

At every rising edge of clk_div in tracking the fine code moves up by one when decision is 1 and down by one when it is 0. The decision present before an edge is acted on at that edge, which gives the loop exactly one cycle of latency. fine_therm and band_therm are loaded as thermometers from the next code and leave flops directly, so a tracking step changes exactly one fine bit. A decision that would take the code past 63 moves up one band and restarts at the table's code, and a decision that would take it below 0 moves down one band in the same way. A band move changes band_therm and fine_therm on the same edge.

## Lock and loss of lock

Every tracking cycle is marked as a reversal when its decision differs from the previous one. locked is asserted at the edge where the last sixteen tracking cycles hold eight reversals. Slewing and band moves never clear it. It is cleared by reset, by the override, by a restart and by loss of lock, and the reversal history is cleared with it.

Loss of lock is declared when the code sits at an end of the whole range and the decision points outward for 32 consecutive cycles (band 0 code 0 with "decrease", or band 9 code 63 with "increase"). The 32nd such decision restarts the search at band 0 code 0, raises restart and increments RESTARTS. A decision that points inward starts the count again.

### Harmonic check

The one_period input comes from the harmonic cell, which reads 1 while the line holds one input period and 0 while it holds two. It is asynchronous to clk_div and passes through two flops reset to 1, so a sample reaches the check at the second edge after it was taken. In tracking, four consecutive samples of 0 declare loss of lock in the same way as the range end. The fourth restarts the search at band 0 code 0, raises restart, increments RESTARTS and sets STATUS bit 7, which stays set until a write of 1 to CTRL bit 3 or a reset. A sample of 1 starts the count again. The count is held at zero outside tracking, so the search, the start-up wait, the override and the wake edge never count. After a reset and after the wake edge, the next two edges are not checked either, because their samples were taken before standby or while the line refilled. A line left at two periods across standby therefore restarts the search at the sixth edge after the wake edge at the earliest.

The cell counts the tap0 edges in flight with two toggles that only div_rst clears. A pulse that reaches tap0 but dies before tap360 (a narrow pulse), or one that appears inside the line, therefore inverts its reading until the next div_rst. A pulse missing at the input is missing at both taps and does no harm, and the restart's drain (below) provides that clear, so a lost pulse costs one search.

The cell also reads 0 while the delay is at most the input's high time. That happens in the search, and in tracking only after the input period has about doubled (an 800 to 400 MHz change at a duty of 50% or more), where the restart is the quicker way back to one period.

## Search restart

Every search restart goes through the gate, so the line is drained and the divider, the decision register and the harmonic cell are cleared before the search begins. This applies to loss of lock (range end or harmonic check) and to CTRL bit 2.

- restart rises at the clk_div edge that loads band 0 code 0 and sets the loop mode to probing code 0.
- While restart is high, no probe, search step, tracking step, lock count, range-end count or calibration acts on a decision, because the edges that still come while the gate drains saw the codes from before the restart.
- The gate closes in a low phase, waits eight receiver cycles and raises div_rst, which clears restart asynchronously. It releases div_rst two receiver cycles after restart falls and opens three cycles later.
- The first clk_div edge after div_rst falls is the wake edge and is ignored, as after standby. The probes start at the edge after it.

Counted in receiver edges from the first one at which the gate samples restart high (edge 1), the last pulse enters the line at edge 2, div_rst is high from just after edge 11 to just after edge 13, and the first pulse passes at edge 16. A restart therefore costs two divided cycles, one with no clk_div edge and the ignored wake edge.

If clk_div keeps running while restart is high, the gate is not answering. restart is then dropped at the fourth edge that finds it high, and the search continues from band 0 without the clear. If the input clock stops, clk_div stops as well and restart stays high. The gate's state is static, so its sequence continues when the clock returns. A standby entry raises div_rst too and so clears a pending restart, and rst_n clears it at once.

## Override

Setting CTRL bit 0 forces the band and fine code from BAND and FINE at every edge, starting with the edge after the write. It takes precedence over the start-up wait, the search, tracking, the wake rule and the calibration, which it stops with qen low. BAND and FINE can be rewritten while the override is set and the codes follow at the next edge. Clearing the bit puts the loop into tracking from exactly the forced code, never into the search, and the first step is taken at the edge after the write that cleared it. Lock detection then counts afresh.

A typical open-loop sequence is:

- write BAND, then FINE
- write 1 to CTRL and wait one cycle for the codes to load
- write 0 to CTRL to close the loop from that point

## Standby and wake

div_rst is the divider reset from the gate's sequencer. It is high while the divider is held, in standby, during rst_n and in the drain after a restart, and clk_div is stopped then. The harmonic cell holds one_period at 1 while div_rst is high. The logic keeps every code. The first clk_div edge after div_rst falls samples the decision register's reset value, so that decision is ignored: the codes, the search, the lock flags and the range-end count all hold for that edge. A calibration in progress restarts its current decision, because the sensor's filters drifted while clk_div was stopped.

## Quadrature trim calibration

A calibration starts when CTRL bit 1 has been written and the loop is tracking and locked. The loop keeps tracking throughout. It never starts on its own, so the loop bench's override sequence leaves qen low.

Pair p (qsel = p) compares spacing p+1 with spacing p+2 of the rising edges, where the spacings are 0 to 90, 90 to 180, 180 to 270 and 270 to 0. Its common tap sits between the stages of trim p+1 and trim p+2 (trim4 and trim1 for pair 3). A longer first spacing moves one code from the first of those trims to the second, and a longer second spacing moves it back, so the sum of the trims never changes.

One decision is made in two halves, with qswap at 0 and then at 1. In each half qen rises, CAL_WAIT cycles pass, and qcmp is sampled at eight edges. qcmp is the comparator's output from the strobe at the previous edge. A sample with qswap at 0 counts for the first spacing when qcmp is 1, and with qswap at 1 when qcmp is 0. Of the 16 samples, more than 8 for the first spacing means it is longer, fewer than 8 means the second is longer, and exactly 8 is a tie. qen falls at the edge of the last sample of a half, qsel and qswap change at the next edge, and qen rises at the edge after that, so qsel and qswap never move while qen is high.

Each pair in turn walks its tap one code per decision until the decision reverses or ties. A reversal after a single move undoes that move, so a tap already at its best code ends its turn unchanged. Passes over pairs 0 to 3 repeat until a whole pass leaves every trim unchanged, and then cal_done is set. A decision that calls for a move of a trim already at 0 or 31 sets cal_fail and cal_done and ends the calibration, and so does a 16th pass that still changes a trim. These two failures leave the trims where the walk put them. A write of CTRL bit 1 clears both flags when the new calibration starts. The override, a restart and loss of lock stop a calibration with qen low and leave both flags at 0.

The default CAL_WAIT of 32 covers the sensor's 320 ns settling at 800 MHz and gives twice that at 400 MHz. A decision then takes 2 × (1 + 33 + 8) = 84 cycles. CAL_WAIT must be at least 1, because with 0 the first sample would come before the first strobe.

### Sensor probe

A comparator that follows the chop reads both levels within a decision, because the spacing difference changes sign with qswap. A comparator stuck at either level reads 16 equal samples, which count as a tie on every pair, so its passes end without a move. A working comparator also reads 16 equal samples when the spacing difference is smaller than its own offset, which the chop does not invert (about 1.5 ps sigma at 800 MHz and 2.9 ps at 400 MHz, while one trim code moves the difference by 2.8 ps). A single decision with equal samples is therefore not a failure.

When the passes end and no decision of the calibration read both levels, the sensor is probed on pair 0 before cal_done is set:

- The pair 0 tap moves one code a decision, taking a code from trim1 when trim1 is at least trim2 and from trim2 otherwise.
- The probe stops at the first decision that reads both levels, or after 8 codes (22 ps of difference), or when a move would take trim1 or trim2 past 0 or 31.
- The probe's moves are undone at one code a cycle with qen low, and cal_done is then set.
- cal_fail is set with cal_done unless a decision of the probe read both levels.

A decision with equal samples is always a tie, so no trim moves before a probe. A failed probe therefore leaves the trims at the values they had when the calibration started, unless a trim register was written in the meantime. The loop keeps tracking throughout. A stuck comparator sets cal_fail after 13 decisions (one pass and 9 probe decisions), about 1100 cycles with the default CAL_WAIT. A working sensor with every pair inside its offset, as on a repeated calibration of settled trims, passes the probe after one or two codes and ends with its trims unchanged. The override, a restart or loss of lock during a probe ends it in the same way with both flags at 0, and STATUS bit 3 stays 1 while the moves are undone. A wake during the undoing is ignored.

## Reset

Every register and output takes its reset value as soon as rst_n falls. qsel, qswap, qen, restart, cal_done and cal_fail reset to 0 and the trims to 16.
