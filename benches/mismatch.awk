# awk -v sigma=0.030 -f benches/mismatch.awk cells.spice > cells_mismatch.spice
# Every transistor line gets delvtrand={agauss(0,s,1)} with s = sigma / sqrt(nfin * nf), sigma in
# volts for one fin. agauss in a line of a subcircuit draws again for every instance.

BEGIN {
    if (sigma == "" || sigma + 0 <= 0) {
        print "mismatch.awk: sigma must be a positive number of volts" > "/dev/stderr"
        failed = 1
        exit 3
    }
}

/^[Nn]/ {
    nfin = 1
    nf = 1
    if (match($0, /[ \t][Nn][Ff][Ii][Nn]=[0-9]+/))
        nfin = substr($0, RSTART + 6, RLENGTH - 6) + 0
    if (match($0, /[ \t][Nn][Ff]=[0-9]+/))
        nf = substr($0, RSTART + 4, RLENGTH - 4) + 0
    if (nfin < 1 || nf < 1) {
        print "mismatch.awk: bad device line: " $0 > "/dev/stderr"
        failed = 1
        exit 3
    }
    line = $0
    sub(/[ \t]*\$.*$/, "", line)
    printf "%s delvtrand={agauss(0,%.6g,1)}\n", line, sigma / sqrt(nfin * nf)
    count++
    next
}

{ print }

END {
    if (failed)
        exit 3
    if (count == 0) {
        print "mismatch.awk: no transistor in the netlist" > "/dev/stderr"
        exit 3
    }
}
