* channel: package and board rlgc ladder, pad capacitance

* a section stands for far more trace than its delay suggests, so its loss per
* picosecond is several times that of a real board. This keeps each line to 16
* sections (115 ps of group delay at 4 GHz) with the ladder cutoff above 30 GHz.

* the R||L cells follow R ~ sqrt(f) and the R-C branches of equal C follow
* G ~ f, both within about 10% from 1 to 16 GHz.

* board, 9 ps of line per section
.subckt channel_board_section a b
Rdc a 1 0.15
Lext 1 2 425p ; 50 ohm at 4 GHz with the cell inductance below
Rskin1 2 3 0.2
Lskin1 2 3 160p ; corner 0.2 GHz
Rskin2 3 4 0.45
Lskin2 3 4 65p ; corner 1.1 GHz
Rskin3 4 b 1.2
Lskin3 4 b 26.5p ; corner 7.2 GHz
Cline b 0 65f ; 50 ohm at 4 GHz with the branch capacitance below
Rdiel1 b 5 3k
Cdiel1 5 0 75f ; corner 0.7 GHz
Rdiel2 b 6 500
Cdiel2 6 0 75f ; corner 4.2 GHz
Rdiel3 b 7 83
Cdiel3 7 0 75f ; corner 25 GHz
.ends

* package, 6 ps of thinner trace per section, same cell corners
.subckt channel_package_section a b
Rdc a 1 0.4
Lext 1 2 265p
Rskin1 2 3 0.27
Lskin1 2 3 212p
Rskin2 3 4 0.65
Lskin2 3 4 87p
Rskin3 4 b 1.6
Lskin3 4 b 35p
Cline b 0 74f
Rdiel1 b 5 7.5k
Cdiel1 5 0 30f
Rdiel2 b 6 1.25k
Cdiel2 6 0 30f
Rdiel3 b 7 210
Cdiel3 7 0 30f
.ends

* one side, board then coupling cap then package
.subckt channel_line in out
Xboard1 in 1 channel_board_section
Xboard2 1 2 channel_board_section
Xboard3 2 3 channel_board_section
Xboard4 3 4 channel_board_section
Xboard5 4 5 channel_board_section
Xboard6 5 6 channel_board_section
Xboard7 6 7 channel_board_section
Xboard8 7 8 channel_board_section
Xboard9 8 9 channel_board_section
Xboard10 9 10 channel_board_section
Xboard11 10 11 channel_board_section
Xboard12 11 12 channel_board_section

* ac coupling, 10 nF for a board's 100 nF. Its corner (160 kHz with the 100 ohm
* loop) is still far below the 63 MHz line of PRBS7 at 8 Gb/s. Either value
* keeps its operating-point charge for microseconds, so a data bench must start
* its driver at the mid level of the data.
Cac 12 13 10n

Xpackage1 13 14 channel_package_section
Xpackage2 14 15 channel_package_section
Xpackage3 15 16 channel_package_section
Xpackage4 16 out channel_package_section
.ends

* two independent 50 ohm lines
.subckt channel inp inn outp outn
Xp inp outp channel_line
Xn inn outn channel_line
.ends

* pad and esd load, fixed like the rest of the channel
.subckt pad p
Cpad p 0 150f
.ends
