heading = "Tracking of the 2 MHz sine envelope\n"
bench = "tracking bench"
start = 1.5
stop = 4.1
load "scripts/plot_tracking.gp"
