# gnuplot -e "data='trend.dat'; output='trend.svg'; name='dfxtp_1'" trend.gp (name is optional)

if (!exists("data") || !exists("output")) {
    print "trend.gp: give data='FILE' and output='FILE.svg'"
    exit status 2
}

# DATA
# stats leaves STATS_records undefined when the file is missing, where plot would only warn.
set datafile separator tab
set datafile missing "NaN"
undefine STATS_*
stats data using 2 nooutput
if (!exists("STATS_records") || STATS_records < 1) {
    print sprintf("trend.gp: no data in %s", data)
    exit status 1
}
stats data using 0 nooutput
last = STATS_columns

# LAYOUT
set terminal svg size 1000,600 dynamic font "sans,11" background "white"
set termoption noenhanced
set output output
set title (exists("name") ? name . ", s" : "S") . "igned median kit error per class against supply (open points lie off the line)"
set xlabel "supply (V)"
set ylabel "median of (own - kit) / kit (%)"
set x2tics rotate by 90 left font ",9"
set xtics nomirror
set link x2
set grid
set key outside right top
set offsets 0.03, 0.03, 0, 0

# LINES AND POINTS APART
# Classes come four table kinds to an arc, so the colour follows the kind and the point
# the arc. A corner off the line gets the open form of the same point.
colour(column_number) = (column_number - 4) % 4 + 1
shape(column_number) = 2 * int((column_number - 4) / 4) + 5
plot for [column_number=4:last] data using 2:(column(3) == 1 ? column(column_number) : NaN) \
        with linespoints linetype colour(column_number) pointtype shape(column_number) title columnheader(column_number), \
     for [column_number=4:last] data using 2:(column(3) == 0 ? column(column_number) : NaN) \
        with points linetype colour(column_number) pointtype (shape(column_number) - 1) pointsize 1.5 notitle, \
     data using 2:(NaN):x2tic(1) notitle
unset output

# The generator goes into a comment after the XML declaration.
system(sprintf("sed -i '1a <!-- drawn by gnuplot with doc/plots/trend.gp from %s -->' '%s'", data, output))
if (GPVAL_SYSTEM_ERRNO != 0) {
    print sprintf("trend.gp: cannot mark %s", output)
    exit status 1
}
