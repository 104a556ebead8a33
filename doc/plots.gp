# Datasheet curves, pngcairo
# Called by `make plots` with data (the tables of doc/plot_data.tcl) and out (doc) set.

set terminal pngcairo size 720,450 font "DejaVu Sans,9" noenhanced
set grid lc rgb "#dddddd"
set key below horizontal
set style data linespoints
set pointsize 0.5
corner_names = "typical slow fast cold_high_supply hot_low_supply"

# phase error of every state after trim
set output out."/datasheet_state_error.png"
set title "Phase error after trim, 28 GHz, extracted core and bits (signoff sim trim, five corners)"
set xlabel "state"
set ylabel "phase error (deg)"
set xrange [0:63]
plot for [i=1:5] data."/state_error.dat" using 1:(column(i+1)) title word(corner_names, i)

# loss of every state after trim
set output out."/datasheet_state_loss.png"
set title "Insertion loss after trim, 28 GHz, extracted core and bits (signoff sim trim, five corners)"
set ylabel "insertion loss (dB)"
plot for [i=1:5] data."/state_loss.dat" using 1:(column(i+1)) title word(corner_names, i)

# RMS phase error over the band
set output out."/datasheet_band.png"
set title "RMS phase error, 28 GHz codes (solid) and each channel's codes (dashed), extracted core and bits (signoff sim trim)"
set xlabel "frequency (GHz)"
set ylabel "RMS phase error (deg)"
set xrange [26:30]
plot for [i=1:5] data."/band_rms.dat" using 1:(column(i+1)) linecolor i title word(corner_names, i), \
     for [i=1:5] data."/band_channel_rms.dat" using 1:(column(i+1)) linecolor i dashtype 2 notitle

# phase of the 180-degree stage against its trim code
set output out."/datasheet_trim_phase.png"
set title "180-degree stage alone, phase from code 0, 28 GHz, extracted core and bits (make trim-map)"
set xlabel "trim code"
set ylabel "phase change (deg)"
set xrange [0:63]
plot for [i=1:5] data."/trim_phase.dat" using 1:(column(2*i)) title word(corner_names, i)." state5=0", \
     for [i=1:5] data."/trim_phase.dat" using 1:(column(2*i+1)) dashtype 2 title word(corner_names, i)." state5=1"

# settling after a state5 change
set output out."/datasheet_settling.png"
set title "Phase error after a state5 change, extracted core and bits (signoff sim settling)"
set xlabel "time after the state5 edge (ns)"
set ylabel "phase error from final (deg)"
# The first 125 ns swing by up to 21 deg and leave the frame, so the tail shows.
set xrange [0:2500]
set yrange [-3:3]
set arrow 1 from graph 0, first 0.5 to graph 1, first 0.5 nohead dashtype 3
set arrow 2 from graph 0, first -0.5 to graph 1, first -0.5 nohead dashtype 3
plot data."/settling.dat" index 0 title "slow, 0 to 1", \
     data."/settling.dat" index 1 title "slow, 1 to 0", \
     data."/settling.dat" index 2 title "hot_low_supply, 0 to 1", \
     data."/settling.dat" index 3 title "hot_low_supply, 1 to 0"
