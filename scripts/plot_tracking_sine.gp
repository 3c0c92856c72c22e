heading = "Tracking of the 2 MHz sine envelope\n"
bench = "tracking bench"
start = 0.5
stop = 2.1
load "scripts/plot_tracking.gp"
