# ----------------------------------------------------------------------------
# histogram.gp  bound-ratio histogram of one kit and net shape
# ----------------------------------------------------------------------------
# gnuplot -e "data='KIT_SHAPE.dat'; output='KIT_SHAPE.png'; heading='...'" plots/histogram.gp

# ---- inputs ----------------------------------------------------------------
if (!exists("data") || !exists("output") || !exists("heading")) {
  print "histogram.gp: data, output and heading must be set with -e"
  exit status 1
}

# columns 2 to 5 of the data file, in this order
figures = "driver_delay far_delay far_slew wire_delay"

# The largest count is read first, so a missing data file stops the script
# before an empty PNG is opened.
top(a, b) = a > b ? a : b
stats data using (top(top($2, $3), top($4, $5))) nooutput
if (!exists("STATS_max")) {
  print "histogram.gp: no counts in ".data
  exit status 1
}

# ---- page ------------------------------------------------------------------
# Figure names hold underscores, which enhanced text would turn into subscripts.
set terminal pngcairo noenhanced size 1000,540 font ",10"
set output output

set title heading
set xlabel "bound ratio |model - reference| / max(0.05 reference, 2 ps)"
set ylabel "rows"
set yrange [0:*]
set offsets 0, 0, graph 0.05, 0
set grid ytics
set key outside right top
set xtics nomirror
set ytics nomirror
if (STATS_max < 10) set ytics 1   # autotics would give fractions of a row

# ---- bars ------------------------------------------------------------------
set style data histograms
set style histogram clustered gap 1
set style fill solid 0.8 border -1
set boxwidth 0.9

plot for [column = 2:5] data using column:xtic(1) title word(figures, column - 1)
