# awk -f benches/pump_seed/balance.awk figures.txt
# Skew at which est_cpi's net charge is zero, by linear interpolation between the charge deck's
# skews, and est_cpp's net charge there. The loop settles where est_cpi's charge is zero, so
# est_cpp's charge at that skew is what sets the spur.

BEGIN {
    count = split("late20 late5 zero early5 early20", tag, " ")
    split("-20 -5 0 5 20", skew, " ")
}

$2 == "=" {
    value[$1] = $3
}

function read(name,    v) {
    if (!(name in value)) {
        print "balance.awk: " name " is missing" > "/dev/stderr"
        failed = 1
        exit 1
    }
    v = value[name]
    if (v !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) {
        print "balance.awk: " name " is not a number: " v > "/dev/stderr"
        failed = 1
        exit 1
    }
    return v + 0
}

END {
    if (failed)
        exit 1
    for (k = 1; k <= count; k++) {
        suffix = tag[k] == "zero" ? "" : "_" tag[k]
        qi[k] = read("cpi_net" suffix "_fc")
        qp[k] = read("cpp_net" suffix "_fc")
    }

    # the bracket nearest zero skew first, then outwards
    split("2 3 1 4", order, " ")
    for (n = 1; n <= 4; n++) {
        k = order[n] + 0
        if (qi[k] == 0 || qi[k] * qi[k + 1] < 0 || qi[k + 1] == 0) {
            f = qi[k] == qi[k + 1] ? 0 : qi[k] / (qi[k] - qi[k + 1])
            s = skew[k] + f * (skew[k + 1] - skew[k])
            q = qp[k] + f * (qp[k + 1] - qp[k])
            printf "balance_skew_ps = %.4f\ncpp_net_balanced_fc = %.5f\n", s, q
            exit 0
        }
    }
    print "balance.awk: est_cpi's net charge keeps one sign from -20 to +20 ps" > "/dev/stderr"
    exit 1
}
