# shared by the model and loop benches; source it from the project root with `bench` set

fail() { echo "$bench: $*" >&2; exit 1; }

root=$(pwd)
source "$root/benches/lib/cores.sh"
estmeas=$root/build/bin/estmeas
top=$root/spice/estlock.sp
[ -x "$estmeas" ] || fail "build/bin/estmeas is missing (run make meas)"
[ -f "$top" ] || fail "spice/estlock.sp is missing"
for name in SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER PDK_ROOT; do
    [ -n "${!name:-}" ] || fail "$name is not set"
done
[ -f "$SIGNOFF_HEADER" ] || fail "header $SIGNOFF_HEADER is missing"
[ -f "$SIGNOFF_NETLIST" ] || fail "netlist $SIGNOFF_NETLIST is missing"
command -v ngspice >/dev/null || fail "ngspice is not on PATH"
cd "$SIGNOFF_DIR"

vdd=$SIGNOFF_VDD
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
fref=400e6
target=6.4
sigma1=0.030
window_lo=0.22
window_hi=0.38
band_step=1.12
point_ns=20
# The pumps come on at the settle (cycle 8) and run four cycles at zero skew before a kick train,
# so the charge that they leave at the reset overlap is in the baseline rate and not in the gains.
train_start=12
# At ff the decks stall at a 3 ps step within the first few ns (reported at the bias enable or
# a band input), and a 2 ps step runs, so ff starts there.
max_step=3p
retry_step=2p
if [ "${SIGNOFF_PROCESS:-}" = ff ]; then
    max_step=2p
    retry_step=1.5p
fi
failure_pattern="^Error|aborted|[Tt]imestep too small"

# the loop's seed: the header's, else our own; .option seed makes agauss repeatable
seed=$(sed -n 's/^\.option .*seed=\([0-9][0-9]*\).*/\1/p' "$SIGNOFF_HEADER" | head -n 1)
seed_option=""
if [ -z "$seed" ]; then
    seed=11
    seed_option=".option seed=$seed"
fi

cat > .spiceinit <<EOF
set num_threads=1
osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
EOF

cp "$SIGNOFF_NETLIST" cells_nominal.spice
awk -v sigma="$sigma1" -f "$root/benches/mismatch.awk" "$SIGNOFF_NETLIST" > cells_seed.spice \
    || fail "mismatch netlist could not be written"

# loop filter values as the top netlist has them
filter_value() {
    sed -n "s/^$1 $2 vss \({[^}]*}\).*/\1/p" "$top" | head -n 1
}
c1=$(filter_value c1 vctrl)
c2=$(filter_value c2 vtail)
cbp=$(filter_value cbp vbp)
[ -n "$c1" ] && [ -n "$c2" ] && [ -n "$cbp" ] || fail "c1, c2 or cbp not found in $top"

# own ngspice runs at once; each run also waits for a free core on the machine
jobs=${ESTLOCK_JOBS:-4}
[[ "$jobs" =~ ^[1-9][0-9]*$ ]] || fail "ESTLOCK_JOBS '$jobs' is not a positive count"
rm -rf slots
mkdir slots

# a slot of the bench's own, held by a directory that mkdir makes atomically
take_slot() {
    local k
    while :; do
        for k in $(seq 1 "$jobs"); do
            if mkdir "slots/$k" 2> /dev/null; then
                echo "$k"
                return 0
            fi
        done
        sleep 2
    done
}

# The loop and model benches are the sign-off run's longest, so their runs go first: every other
# bench's ngspice runs at a lower priority (ESTLOCK_NICE overrides it).
case "$bench" in
    loop|model) set_niceness 0 ;;
    *) set_niceness 10 ;;
esac

spice_once() {
    local name=$1 slot status=0
    slot=$(take_slot)
    wait_for_core "$(find slots -name running | wc -l)"
    touch "slots/$slot/running"
    nice -n "$niceness" ngspice -b "$name.sp" > "$name.log" 2>&1 || status=$?
    rm -f "slots/$slot/running"
    rmdir "slots/$slot"
    return "$status"
}

# Decks that the model and loop benches both run at one corner (the monitor taps, the phase
# detector, the seed's preset points, its dc decks and its kick trains) are simulated once in a
# sign-off run. The first bench to reach such a deck runs it while it holds the deck's lock and
# leaves the deck, its logs and the files that it writes in the memo folder; the other waits on the
# lock and copies them. The key is the deck's text without its title line, with each included file
# read in place of its name and that file's comment lines left out, and the .spiceinit: two decks
# share a key only if ngspice would simulate the same circuit in the same way. The memo folder sits
# beside the corner folders of the run (ESTLOCK_MEMO_DIR overrides it), so that a new run starts
# with none.
memo_dir=${ESTLOCK_MEMO_DIR:-$(cd "$SIGNOFF_DIR/../.." && pwd)/estlock_memo}
mkdir -p "$memo_dir" || fail "memo folder $memo_dir could not be made"
source "$root/benches/lib/memo.sh"
source "$root/benches/lib/preset.sh"

run_spice() {
    local name=$1 key entry
    key=$(memo_key "$name.sp") || fail "no memo key for $name.sp"
    entry=$memo_dir/$key
    (
        exec 9> "$entry.lock"
        flock 9 || fail "memo lock $entry.lock could not be taken"
        if [ -f "$entry/done" ]; then
            cp "$entry/deck.sp" "$name.sp"
            cp "$entry/deck.log" "$name.log"
            [ -f "$entry/deck.stalled.log" ] && cp "$entry/deck.stalled.log" "$name.stalled.log"
            local out
            for out in $(memo_outputs "$name.sp"); do
                [ -f "$entry/out/$out" ] || fail "memo $entry holds no $out for $name"
                cp "$entry/out/$out" "$out"
            done
            echo "$bench: $name was run by $(cat "$entry/done") at this corner; its results are copied" >&2
            exit 0
        fi
        run_spice_here "$name"
        rm -rf "$entry"
        mkdir -p "$entry/out"
        cp "$name.sp" "$entry/deck.sp"
        cp "$name.log" "$entry/deck.log"
        [ -f "$name.stalled.log" ] && cp "$name.stalled.log" "$entry/deck.stalled.log"
        for out in $(memo_outputs "$name.sp"); do
            [ -f "$out" ] || fail "$name wrote no $out"
            cp "$out" "$entry/out/$out"
        done
        echo "the $bench bench" > "$entry/done"
    ) || exit 1
}

# A transient that stalls with "timestep too small" is run once more at a smaller step, because the
# kit flip-flops in reset stall a longer step now and then. A dc deck that stalls is run once more
# with KLU, because the trim sweeps of the steered pumps lose their operating point at some corners
# with the default solver and at others with KLU. Any other failure stops the bench.
run_spice_here() {
    local name=$1 retry
    if spice_once "$name" && ! grep -qE "$failure_pattern" "$name.log"; then
        return 0
    fi
    grep -qE "[Tt]imestep too small" "$name.log" || fail "ngspice failed on $name (see $SIGNOFF_DIR/$name.log)"
    mv "$name.log" "$name.stalled.log"
    if grep -q "^tran " "$name.sp"; then
        retry="at a $retry_step step"
        sed -i "s/^\(tran .* 0 \)[0-9.]*p\( uic\)\?\$/\1$retry_step\2/" "$name.sp"
    else
        retry="with KLU"
        sed -i '1a .option klu' "$name.sp"
    fi
    echo "$bench: $name stalled, run again $retry" >&2
    spice_once "$name" || fail "ngspice failed on $name (see $SIGNOFF_DIR/$name.log)"
    if grep -qE "$failure_pattern" "$name.log"; then
        fail "ngspice reported a failure in $name $retry (see $SIGNOFF_DIR/$name.log)"
    fi
}

# est_cpp's range code p[2:0] where no logic sets it: code 4 is the reference range, at which
# est_cpp carries its drawn x_p
prop_code=4

# the range code as rails on est_cpp's pins; it is static in every run, and the dc decks lose
# their operating point with three more source nodes
prop_nodes() {
    local code=${1:-$prop_code} k nodes=()
    [[ "$code" =~ ^[0-7]$ ]] || fail "range code '$code' outside 0 .. 7"
    for k in 0 1 2; do
        if (( (code >> k) & 1 )); then nodes+=(vdd); else nodes+=(0); fi
    done
    echo "${nodes[*]}"
}

band_sources() {
    local band=$1
    local b0=$(( band & 1 )) b1=$(( (band >> 1) & 1 )) b2=$(( (band >> 2) & 1 ))
    cat <<EOF
vb0 b0s 0 {${b0}*vdd}
rb0 b0s b0 1k
cb0 b0 0 10f
vb1 b1s 0 {${b1}*vdd}
rb1 b1s b1 1k
cb1 b1 0 10f
vb2 b2s 0 {${b2}*vdd}
rb2 b2s b2 1k
cb2 b2 0 10f
EOF
}

# band nearest $4 GHz from the ring at band 4 ($1 GHz) and at a guessed band $3 ($2 GHz), both at
# the window centre; the band step differs by corner, near 1.22 at ss against the nominal 1.12
nearest_band() {
    awk -v f4="$1" -v f="$2" -v b="$3" -v t="$4" 'BEGIN {
        s = exp(log(f / f4) / (b - 4)); if (s < 1.02) s = 1.02
        n = b + log(t / f) / log(s) + 0.5; n = (n < 0) ? 0 : int(n); if (n > 7) n = 7; print n }'
}

# the top's core, every block but the monitor, with its real loads; $1 cells, $2 band, then the
# deck's own lines on stdin. Nodes inside it are xcore.vctrl, xcore.vtail and so on.
core_deck() {
    local cells=$1 band=$2
    cat <<EOF
$bench bench
.include $SIGNOFF_HEADER
$seed_option
.include $cells
.include $top
.option method=trap
* KLU runs these transients some 13% faster than the default solver, with clock edges within a
* femtosecond of its (seed up train at ff)
.option klu

vdd vdd 0 {vdd}
* static inputs through 1k, with the few femtofarads of the gate and wire that drive them
ven ens 0 {vdd}
ren ens en 1k
cen en 0 10f
vs0 s0 0 0
vs1 s1 0 {vdd}
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vhold hold 0 0
EOF
    band_sources "$band"
    cat <<EOF

xcore refs clk fbdiv fb en hold pump_en b0 b1 b2 t0 t1 t2 t3 t4 $(prop_nodes) s0 s1 ref vdd 0 est_core

* loads: a clock tree buffer, the divider's own load, and copies of the monitor's input gates
xclkload 0 vdd clk clkb INVx2_ASAP7_75t_R
xfbload 0 vdd fbdiv fbdivb INVx1_ASAP7_75t_R
Nmrn 0 ref 0 0 nmos_lvt l=20n nfin=3
Nmrp vdd ref vdd vdd pmos_lvt l=20n nfin=3
Nmfn 0 fb 0 0 nmos_lvt l=20n nfin=3
Nmfp vdd fb vdd vdd pmos_lvt l=20n nfin=3
EOF
    cat
    echo ".end"
}

column_mean() {
    "$estmeas" mean --wave "$1" --signal "$2" --from "$3" --to "$4" | awk -F' = ' '$1 == "mean" { print $2 }'
}

frequency() {
    "$estmeas" freq --wave "$1" --signal "v(clk)" --level "$half" --from "$2" --to "$3" \
        | awk -F' = ' '$1 == "freq_ghz" { print $2 }'
}

# open-loop point from zero with vctrl forced and the pumps off, vtail forced when $5 is given;
# prints the frequency in GHz, vtail and vbp, measured once the bias and ring period are flat
# within $6 (relative, 0.05% unless given). A point still drifting at the end of its run is run
# once more at twice the length, because the bias settles slowest at ss without mismatch. With
# open_divider set it also writes the ring and divider nodes.
open_point() {
    local cells=$1 band=$2 v=$3 tag=$4 vt=${5:-} flat=${6:-0.0005}
    local length early late f_early f_late vt_mean vbp_mean columns=""
    for length in "$point_ns" $(( 2 * point_ns )); do
        {
            echo "vforce xcore.vctrl 0 $v"
            [ -n "$vt" ] && echo "vtforce xcore.vtail 0 $vt"
            echo "vpump pump_en 0 0"
            echo "vrefs refs 0 0"
            echo "vfbs fb 0 0"
            echo ".ic v(xcore.op)=$vdd v(xcore.on)=0"
            echo ".control"
            echo "set wr_singlescale"
            echo "set wr_vecnames"
            echo "tran 1p ${length}n 0 $max_step uic"
            if [ -n "${open_divider:-}" ]; then
                echo "let ring = v(xcore.op) - v(xcore.on)"
                echo "let half_diff = v(xcore.half_p) - v(xcore.half_n)"
                columns=" ring half_diff v(xcore.half) v(fbdiv)"
            fi
            echo "wrdata $tag.txt v(clk) v(xcore.vtail) v(xcore.vbp)$columns"
            echo ".endc"
        } | core_deck "$cells" "$band" > "$tag.sp"
        run_spice "$tag"
        early=$(( length - 6 ))
        late=$(( length - 3 ))
        f_early=$(frequency "$tag.txt" "${early}e-9" "${late}e-9")
        f_late=$(frequency "$tag.txt" "${late}e-9" "${length}e-9")
        [ -n "$f_early" ] && [ -n "$f_late" ] || fail "no frequency in $tag"
        if awk -v a="$f_early" -v b="$f_late" -v t="$flat" 'BEGIN { e = a / b - 1; exit !(e < t && e > -t) }'; then
            vt_mean=$(column_mean "$tag.txt" "v(xcore.vtail)" "${late}e-9" "${length}e-9")
            vbp_mean=$(column_mean "$tag.txt" "v(xcore.vbp)" "${late}e-9" "${length}e-9")
            [ -n "$vt_mean" ] && [ -n "$vbp_mean" ] || fail "no vtail or vbp in $tag"
            echo "$f_late $vt_mean $vbp_mean"
            return 0
        fi
        echo "$bench: $tag still drifts at $length ns: $f_early GHz from $early to $late ns, $f_late GHz from $late ns" >&2
        mv "$tag.log" "$tag.drifting.log"
    done
    fail "$tag still drifts at $length ns"
}

# band and vctrl for 6.4 GHz within $2 (relative), in band $3 when given; writes
# VARIANT_preset.txt with the band, vctrl, frequency, vtail and vbp, VARIANT_preset.tag with the
# name of its run, and VARIANT_points.txt with every point run. The chain of points is the model
# and loop benches' longest wait, so points that don't depend on each other run side by side:
# the band's three points at once, then one point from the curve through them, then secants.
find_preset() {
    local variant=$1 cells=cells_$1.spice tolerance=$2 band=${3:-}
    local centre f_mid
    centre=$(awk -v a="$window_lo" -v b="$window_hi" 'BEGIN { printf "%.4f", (a + b) / 2 }')
    if [ -z "$band" ]; then
        # the band probe only chooses a band, so it may still drift by 0.5%
        f_mid=$(open_point "$cells" 4 "$centre" "${variant}_band4" "" 0.005 | cut -d' ' -f1)
        band=$(awk -v f="$f_mid" -v t="$target" -v s="$band_step" \
            'BEGIN { b = int(4 + log(t / f) / log(s) + 0.5); if (b < 0) b = 0; if (b > 7) b = 7; print b }')
    fi
    [[ "$band" =~ ^[0-7]$ ]] || fail "$variant: band '$band' outside 0 .. 7"
    : > "${variant}_points.txt"
    band_points "$variant" "$cells" "$band" "$centre"
    # The band step differs between corners, so the centre point of the band guessed gives the step
    # there, and where another band's centre lies nearer the target its three points are run.
    if [ -z "${3:-}" ] && [ "$band" != 4 ]; then
        local f_band nearest
        f_band=$(awk -v c="$centre" '$1 == c { print $2 }' "${variant}_points.txt")
        nearest=$(nearest_band "$f_mid" "$f_band" "$band" "$target")
        if [ "$nearest" != "$band" ]; then
            echo "$bench: $variant preset, band $band's centre at $f_band GHz puts $target GHz nearest band $nearest" >&2
            band=$nearest
            : > "${variant}_points.txt"
            band_points "$variant" "$cells" "$band" "$centre"
        fi
    fi
    local step v_c result
    for step in 1 2 3 4; do
        v_c=$(next_vctrl "${variant}_points.txt" "$step" "$target") \
            || fail "$variant: no next vctrl from ${variant}_points.txt in band $band (a flat curve or a garbled point)"
        awk -v v="$v_c" -v lo="$window_lo" -v hi="$window_hi" 'BEGIN { exit !(v >= lo && v <= hi) }' \
            || fail "$variant: 6.4 GHz needs vctrl $v_c V in band $band, outside the control window"
        result=$(open_point "$cells" "$band" "$v_c" "${variant}_pc$step")
        echo "$v_c $result" >> "${variant}_points.txt"
        echo "$bench: $variant preset, band $band, vctrl $v_c V gives ${result%% *} GHz" >&2
        if awk -v f="${result%% *}" -v t="$target" -v e="$tolerance" 'BEGIN { d = f / t - 1; exit !(d < e && d > -e) }'; then
            echo "$band $v_c $result" > "${variant}_preset.txt"
            echo "${variant}_pc$step" > "${variant}_preset.tag"
            return 0
        fi
    done
    fail "$variant: no vctrl within $tolerance of $target GHz after four steps in band $band"
}

# the points of band $3 at the window's centre $4 and 30 mV either side, side by side, into
# VARIANT_points.txt: vctrl, GHz, vtail, vbp
band_points() {
    local variant=$1 cells=$2 band=$3 centre=$4 pids=() v tag k=0
    for v in $(awk -v c="$centre" 'BEGIN { printf "%.5f %.5f %.5f", c - 0.03, c, c + 0.03 }'); do
        k=$(( k + 1 ))
        tag=${variant}_b${band}p$k
        ( open_point "$cells" "$band" "$v" "$tag" > "$tag.result" ) & pids+=($!)
    done
    local p
    for p in "${pids[@]}"; do wait "$p" || fail "$variant: a point of band $band failed"; done
    k=0
    for v in $(awk -v c="$centre" 'BEGIN { printf "%.5f %.5f %.5f", c - 0.03, c, c + 0.03 }'); do
        k=$(( k + 1 ))
        echo "$v $(cat "${variant}_b${band}p$k.result")" >> "${variant}_points.txt"
    done
}


# kick train on the preset of VARIANT: pumps on after the settle, zero skew until reference cycle
# $train_start, then $4 cycles at skew $3; with "divider" as $5 it also writes the ring and
# divider nodes
train_deck() {
    local variant=$1 sign=$2 s=$3 cycles=$4 columns=""
    local band v_c
    read -r band v_c _ < "${variant}_preset.txt"
    {
        echo "vrefs refsrc 0 pulse(0 {vdd} 0.5n 20p 20p 1230p 2.5n)"
        echo "rref refsrc refs 50"
        # feedback through a copy of the divider's output stage, 0.3 ps behind the reference
        # source so that no two breakpoints coincide
        awk -v s="$s" -v vdd="$vdd" -v first="$train_start" -v cycles="$cycles" 'BEGIN {
            printf "vfbs fbs 0 pwl(0 0"
            for (k = 0; k <= first + cycles; k++) {
                t = 0.5e-9 + k * 2.5e-9 + (k >= first ? s : 0) + 0.3e-12
                printf " %.5e 0 %.5e %.4f %.5e %.4f %.5e 0", t, t + 20e-12, vdd, t + 1250e-12, vdd, t + 1270e-12
            }
            printf ")\n"
        }'
        echo "rfb fbs fbin 50"
        echo "xfb1 0 vdd fbin fbmid INVx1_ASAP7_75t_R"
        echo "xfb2 0 vdd fbmid fb INVx2_ASAP7_75t_R"
        echo "vens pump_ens 0 pwl(0 0 ${point_ns}n 0 $(awk -v t="$point_ns" 'BEGIN { print t + 0.02 }')n {vdd})"
        echo "xen1 0 vdd pump_ens pump_enm INVx1_ASAP7_75t_R"
        echo "xen2 0 vdd pump_enm pump_en INVx1_ASAP7_75t_R"
        echo ".ic v(xcore.op)=$vdd v(xcore.on)=0 v(xcore.vctrl)=$v_c"
        echo ".control"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        echo "tran 1p $(awk -v f="$train_start" -v c="$cycles" 'BEGIN { print 0.5 + (f + c) * 2.5 + 1 }')n 0 $max_step uic"
        if [ "${5:-}" = divider ]; then
            echo "let ring = v(xcore.op) - v(xcore.on)"
            echo "let half_diff = v(xcore.half_p) - v(xcore.half_n)"
            columns="ring half_diff v(xcore.half) v(fbdiv)"
        fi
        echo "wrdata train_${variant}_$sign.txt v(ref) v(fb) v(clk) v(xcore.vtail) v(xcore.vctrl)${columns:+ $columns}"
        echo ".endc"
    } | core_deck "cells_$variant.spice" "$band" > "train_${variant}_$sign.sp"
}

# gains of a train run by train_deck, from the free-running rate of its last three zero-skew
# cycles; estmeas kick's name = value lines
train_gains() {
    local variant=$1 sign=$2 s=$3 cycles=$4
    local baseline_from baseline_to train_from
    baseline_from=$(awk -v f="$train_start" 'BEGIN { printf "%.4e", 0.5e-9 + (f - 3) * 2.5e-9 - 0.1e-9 }')
    baseline_to=$(awk -v f="$train_start" 'BEGIN { printf "%.4e", 0.5e-9 + (f - 1) * 2.5e-9 + 0.4e-9 }')
    train_from=$(awk -v f="$train_start" 'BEGIN { printf "%.4e", 0.5e-9 + f * 2.5e-9 - 0.1e-9 }')
    "$estmeas" kick --wave "train_${variant}_$sign.txt" --ref "v(ref)" --clk "v(clk)" --node "v(xcore.vtail)" \
        --level "$half" --skew "$s" --baseline-from "$baseline_from" --baseline-to "$baseline_to" \
        --train-from "$train_from" --cycles "$cycles"
}
