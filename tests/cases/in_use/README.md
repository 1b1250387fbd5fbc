# Library-in-use cases

`twindle_comb__tt_025C_1v80.lib` holds inv_1, nand2_1 and buf_2 with made-up 2 by 2 tables, several times slower than any shipped value, under the header that the writer gives a tt_025C_1v80 file. No value in it was simulated or taken from a shipped library. Read last, it must make the library-in-use check fail on every combinational instance.
