# Code history in the line sweep

The first full sweep at the typical corner held each code for two clock periods and measured the first edge launched after each change. In bands 6 to 9, code 0 (the first window after the quiet line) read up to 69 ps longer than code 1, and the unit steps that follow a jump of about 30 codes (31 to 32 and 61 to 62) read 16 to 35 ps against 11 to 14 ps for the same unit parity after a one-code change. The half cells remember the previous edge because their slow nodes do not settle fully within a period, so an edge that follows an edge at another code is biased. The sweep now gives code 0 two extra periods and codes 31 and 61 one extra period, so that every measured edge follows an edge at the same code or at the code just below it.
