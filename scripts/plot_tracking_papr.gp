heading = "Tracking of the 16-tone high-PAPR envelope\n"
bench = "papr bench"
start = 1.5
stop = 4.85
load "scripts/plot_tracking.gp"
