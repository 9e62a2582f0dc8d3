# datasheet curves from the records under runs/
# gnuplot -e "out='doc/plots'; data='build/plots'" tools/plots.gp

set terminal pngcairo size 640,400 font ",10"
set grid
set key bottom right

# gain and S11
set output out.'/gain_s11.png'
set xlabel 'frequency (GHz)'
set ylabel 'gain (dB)'
set y2label 'S11 (dB)'
set ytics nomirror
set y2tics
set xrange [0.5:1.5]
set title 'Gain and S11, default trim code'
plot 'runs/curves/ac_tt.txt' using ($1/1e9):2 with lines lw 2 title 'gain, tt', \
     'runs/curves/ac_slow_hot.txt' using ($1/1e9):2 with lines lw 2 dt 2 title 'gain, slow\_hot', \
     'runs/curves/ac_tt.txt' using ($1/1e9):3 axes x1y2 with lines lw 2 title 'S11, tt', \
     'runs/curves/ac_slow_hot.txt' using ($1/1e9):3 axes x1y2 with lines lw 2 dt 2 title 'S11, slow\_hot'
unset y2label
unset y2tics
set ytics mirror

# noise figure
set output out.'/nf.png'
set ylabel 'noise figure (dB)'
set title 'Noise figure (.noise, small signal), default trim code'
set key top right
plot 'runs/curves/nf_tt.txt' using ($1/1e9):2 with linespoints lw 2 title 'tt', \
     'runs/curves/nf_slow_hot.txt' using ($1/1e9):2 with linespoints lw 2 dt 2 title 'slow\_hot'

# trim codes
set output out.'/trim.png'
set autoscale x
set xlabel 'trim offset (pin code as a signed number)'
set ylabel 'IIP3 (dBm)'
set y2label 'noise figure (dB)'
set ytics nomirror
set y2tics
set xtics 1
set key bottom left
set title 'IIP3 per trim code at tt, noise figure at tt and slow\_hot'
plot data.'/trim.dat' using 1:2 with linespoints lw 2 title 'IIP3 at the port', \
     data.'/trim.dat' using 1:3 with linespoints lw 2 title 'IIP3 at the drains', \
     data.'/trim.dat' using 1:4 axes x1y2 with linespoints lw 2 dt 2 title 'noise figure, tt', \
     data.'/trim.dat' using 1:5 axes x1y2 with linespoints lw 2 dt 3 title 'noise figure, slow\_hot'
unset y2label
unset y2tics
set ytics mirror
set xtics autofreq

# two-tone sweep
set output out.'/sweep.png'
set xlabel 'input power per tone (dBm)'
set ylabel 'output (dBV, peak)'
set key top left
set title 'Two-tone sweep at tt, 1.00 and 1.02 GHz'
set xrange [-40:10]
f(x) = tone + (x + 30)
g(x) = im3 + 3 * (x + 30)
stats data.'/sweep.dat' using 1:2 every ::1::1 nooutput prefix 'anchor'
tone = anchor_max_y
stats data.'/sweep.dat' using 1:3 every ::1::1 nooutput prefix 'anchor3'
im3 = anchor3_max_y
plot data.'/sweep.dat' using 1:2 with points pt 7 ps 1.2 title 'tone', \
     data.'/sweep.dat' using 1:3 with points pt 5 ps 1.2 title 'IM3', \
     f(x) with lines dt 2 title 'slope 1', \
     g(x) with lines dt 2 title 'slope 3'

# corners
set output out.'/iip3_corners.png'
set autoscale x
set xlabel ''
set ylabel 'IIP3 (dBm)'
set style data histogram
set style fill solid 0.6
set boxwidth 0.7
set key top right
set title 'IIP3 at the port over the corners, default trim code'
set arrow from graph 0, first -5 to graph 1, first -5 nohead dt 2 lw 2
plot data.'/corners.dat' using 2:xtic(1) title 'IIP3', \
     '' using 3 title 'IIP3 at the drains'

# compression
set output out.'/compression.png'
unset arrow
set style data lines
set autoscale
set xlabel 'available input power (dBm)'
set ylabel 'gain from the source (dB)'
set key top right
set title 'One tone at 1 GHz at tt, default trim code'
plot data.'/compression_0.dat' using 1:2 with linespoints lw 2 title 'high gain (lg low)', \
     data.'/compression_1.dat' using 1:2 with linespoints lw 2 dt 2 title 'low gain (lg high)'
