/^devices =/ { devices = $3 }
/^timepoints =/ { points = $3 }
/^Total iterations =/ { iterations = $4 }
/^Transient analysis time/ { seconds = $5 }
END {
    if (devices == 0 || points == 0 || iterations == 0 || seconds == 0) {
        print "cost: the run did not report devices, time points, iterations and time" > "/dev/stderr"
        exit 1
    }
    printf "us_per_device_step = %.1f\n", 1e6 * seconds / (devices * points)
    printf "us_per_device_iteration = %.2f\n", 1e6 * seconds / (devices * iterations)
    printf "iterations_per_step = %.2f\n", iterations / points
}
