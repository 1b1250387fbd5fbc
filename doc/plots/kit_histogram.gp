# gnuplot -e "data='kit_histogram.CORNER.dat'; output='kit_histogram.CORNER.svg'" kit_histogram.gp
# The constraints' histogram of differences in ps also sets width, unit, tics, axis and heading.

if (!exists("data") || !exists("output")) {
    print "kit_histogram.gp: give data='FILE' and output='FILE.svg'"
    exit status 2
}
if (!exists("width")) width = 5
if (!exists("unit")) unit = "%"
if (!exists("heading")) heading = "Signed kit error (own - kit) / kit per class"
if (!exists("tics")) tics = 10
if (!exists("axis")) axis = "error (%)"

# DATA
# stats leaves STATS_records undefined when the file is missing, where plot would only warn.
set datafile separator tab
undefine STATS_*
stats data using 1 nooutput
if (!exists("STATS_records") || STATS_records < 1) {
    print sprintf("kit_histogram.gp: no data in %s", data)
    exit status 1
}
low = STATS_min
high = STATS_max + width
stats data using 0 nooutput
classes = STATS_columns - 1
across = 4
rows = (classes + across - 1) / across

# LAYOUT
# One panel per class, so one row per arc when every arc has its four table kinds.
set terminal svg size 1200,(260 * rows + 60) dynamic font "sans,10" background "white"
set termoption noenhanced
set output output
set multiplot layout rows,across title sprintf("%s, %g %s bins, points per bin", heading, width, unit)
set style fill solid 0.6 border -1
set boxwidth width absolute
set xrange [low:high]
set yrange [0:*]
set xtics tics
set grid ytics
set key outside top center samplen 1
set xlabel axis

do for [column_number=2:classes + 1] {
    plot data using ($1 + width / 2.0):(column(column_number)) with boxes linetype ((column_number - 2) % across + 1) title columnheader(column_number)
}
unset multiplot
unset output

# The generator goes into a comment after the XML declaration.
system(sprintf("sed -i '1a <!-- drawn by gnuplot with doc/plots/kit_histogram.gp from %s -->' '%s'", data, output))
if (GPVAL_SYSTEM_ERRNO != 0) {
    print sprintf("kit_histogram.gp: cannot mark %s", output)
    exit status 1
}
