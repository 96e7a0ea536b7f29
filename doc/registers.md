# renquad_ctrl registers

renquad_ctrl runs on clk_div and holds the loop's codes, its band search, the lock flags and the quadrature trim calibration. The register port is synchronous to clk_div, which the IP exports. A write takes place at the rising edge of clk_div while reg_we is high. reg_rdata is registered, so it shows the register that reg_addr selected at the previous edge, with the contents it had before that edge. Bits not listed read as 0, and writes to read-only registers are ignored.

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
| trim0 to trim3 [4:0] | out | out-buffer trims of clk0 to clk270, a higher code makes the edge later |
| qsel[1:0], qswap, qen | out | sensor pair, swap and enable |
| restart | out | search restart request to the gate, high from the restart edge until div_rst |
| locked, cal_done, cal_fail | out | lock and calibration flags |

Every output comes straight from a flop on clk_div. In the ngspice wrapper (renquad_ctrl_cosim) trim0 to trim3 are output bits 72 to 91 (trim0 first, LSB first), and restart is output bit 107, after reg_rdata.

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
| 6 | TRIM0 | read/write | 4:0 | 16 | drives trim0 (clk0's out buffer) |
| 7 | TRIM1 | read/write | 4:0 | 16 | drives trim1 (clk90) |
| 8 | TRIM2 | read/write | 4:0 | 16 | drives trim2 (clk180) |
| 9 | TRIM3 | read/write | 4:0 | 16 | drives trim3 (clk270) |
| 10 | TABLE_INDEX | read/write | 4:0 | 0 | restart table entry, 0 to 17 (a larger value is stored as 17) |
| 11 | TABLE_DATA | read/write | 5:0 | see below | restart code at TABLE_INDEX; a write advances TABLE_INDEX, wrapping from 17 to 0 |
| 12 | CAL_WAIT | read/write | 7:0 | 32 | clk_div cycles from a qen rise to the first comparator strobe that is used |
| 13 | RESTARTS | read only | 7:0 | 0 | searches restarted by loss of lock (range end or harmonic check), saturating at 255 |
| 14 | TRIM_STEP | read/write | 7:0 | 15 | edge movement of one trim code in units of 0.1 ps (1.5 ps) |
| 15 | CAL_OFFSET | read/write | 7:0 | 109 | worst sensor path offset in units of 0.1 ps (10.9 ps) |

| Loop mode | Value |
|---|---|
| start-up wait | 0 |
| probing code 0 | 1 |
| probing code 63 | 2 |
| binary search | 3 |
| tracking (also while the override is set) | 4 |

## Restart table

Entries 0 to 8 hold the code in band b+1 that restarts tracking when band b saturates at code 63 (entry b). Entries 9 to 17 hold the code in band b that restarts tracking when band b+1 saturates at code 0 (entry 9+b). The reset values are 15 for the moves up and 48 for the moves down, which put the new code at the equal delay of a 15-code overlap. On transistors the overlap is 16 to 27 codes, so the logic fits each entry to its own line.

- Only a move made out of a dither teaches its entry. The move must follow a reversal within the three tracking decisions before the one that made it. A move reached by a walk (after a period step, a drift in standby or a rate change) teaches nothing, because the loop would settle past the equal delay by the rest of the walk. The override, a search restart, loss of lock and the wake edge clear the decision history, so only a reversal between two tracking decisions made after them counts.
- A move out of a dither starts a settling window of 32 tracking cycles for the entry it used, which covers a walk of about 30 codes from a wrong entry.
- The first decision after the move was made on the old band's code, so it is not compared.
- At the first decision that differs from the one before it, fine_code (the code that decision was made on) is written to the entry. It lies within one code of the lock point, which a slow drift leaves next to the equal delay.
- Another band move ends the window, and starts a new one when it came out of a dither. The override, a search restart, loss of lock, the wake edge and any write to TABLE_DATA end the window with the entry left alone. A reversal later than the 32nd tracking cycle is not used either.

The first move of a pair out of a dither therefore lands where the reset value puts it and walks to the lock, and later moves of that pair land within about a code of it. The register port can still write the table, for example 0 to TABLE_INDEX and then 18 codes to TABLE_DATA. A write on the edge of a reversal wins over the learned code. The cold search does not fill the table.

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

Each trim k loads the out buffer of clk(90k), so a higher code makes that edge later by about TRIM_STEP a code. Pair p (qsel = p) compares spacing p with spacing p+1, where spacings 0 to 3 are clk0 to clk90, clk90 to clk180, clk180 to clk270 and clk270 to the next clk0. The edge between the two spacings of pair p is clk(90(p+1)), so trim k is judged on pair k-1 (pair 3 for trim0). A later edge lengthens the first spacing of its pair and shortens the second.

### Half decisions

A half decision is made with one qswap value. qen rises, CAL_WAIT cycles pass, and qcmp is sampled at eight edges. qcmp is the comparator's output from the strobe at the previous edge. The half reads the comparator high when at least four samples are high, so a 4 to 4 tie reads high in both halves. With qswap at 0 a high comparator means the first spacing is longer, and with qswap at 1 it means the second is longer. qen falls at the edge of the last sample, qsel and qswap change at the next edge, and qen rises at the edge after that, so qsel and qswap never move while qen is high. A half takes 1 + CAL_WAIT + 1 + 8 cycles.

The tie rule matters while the loop dithers. The fourth spacing moves by three quarters of a fine step between the two dither codes, and four samples fall on each. Reading a tie high in both halves places the two changes below symmetrically about the mean of the two codes.

### One edge

A path offset in the sensor moves the change of the swap-0 half and the change of the swap-1 half in opposite directions, so the edge's turn finds both and sets the trim midway between them.

- The swap-0 walk reads a half and steps the trim one code toward the longer spacing's side, until the half reads the other way. The change lies between the last two codes.
- The swap-1 walk then does the same from there with qswap at 1.
- The trim is set to the midpoint of the two changes. A midpoint half way between two codes takes the one nearer the code the edge had when its turn began.

The swap-1 walk is a probe of the comparator. It steps only to codes within (2 × CAL_OFFSET + 3 × TRIM_STEP) / (2 × TRIM_STEP) codes of the swap-0 change (8.8 codes with the reset values, so 8 codes from a trim end). That is the worst path offset plus one and a half codes for the rounding of both changes. When the swap-1 half has not changed within that reach, the comparator does not follow the chop. The edge then goes back to its start code, and cal_fail and cal_done are set.

A walk that reaches code 0 or 31 and still reads the same way stops there.

- When the swap-0 walk stops at an end, the swap-1 walk starts there. If the swap-1 half changes within the probe's reach of that end, the end code is taken and the edge is not blocked.
- When the swap-0 change was found and the swap-1 walk stops at an end, the end code is taken and the edge is not blocked.
- When both halves ask to move past the same end, the edge stays at that end and is blocked for this pass. Its turn ends and the calibration goes on with the next edge.

### Passes

A pass takes the edges in the order clk0, clk90, clk180 and clk270. After each pass all four trims are shifted by the same number of codes so that their mean is 16, rounded, without any trim leaving 0 to 31. The shift leaves every spacing as it was and keeps the mean insertion delay of the out buffers. Passes repeat until a pass changes no trim, and then cal_done is set. cal_fail is set with it when an edge of that last pass was blocked. A 16th pass that still changes a trim sets cal_fail and cal_done as well. A write of CTRL bit 1 clears both flags when the new calibration starts.

Each pass roughly halves the remaining error, because every edge is placed between its neighbours as they stand. On the logic bench's ideal sensor the three recorded mismatch samples ended within 1.5 ps of quadrature, with cal_done 951 to 1359 cycles after the request at CAL_WAIT 2 (run logic_edge1, model).

### Stops and wake

The override, a restart and loss of lock stop a calibration with qen low and leave both flags at 0. The edge in its turn goes back to the code it had when its turn began, so no walk is left half done. A wake during a calibration restarts the half in progress, because the sensor's filters drifted while clk_div was stopped.

### Timing

The default CAL_WAIT of 32 covers the sensor's 320 ns settling at 800 MHz and gives twice that at 400 MHz, so a half takes 42 cycles. CAL_WAIT must be at least 1, because with 0 the first sample would come before the first strobe. A stuck comparator fails on clk0's turn after 17 halves of the swap-0 walk and 9 of the probe, about 1100 cycles with the default CAL_WAIT.

TRIM_STEP and CAL_OFFSET only size the probe. They should be written with the step measured on the out buffers and the largest path offset measured on the sensor before a calibration is requested.

## Reset

Every register and output takes its reset value as soon as rst_n falls. qsel, qswap, qen, restart, cal_done and cal_fail reset to 0 and the trims to 16.
