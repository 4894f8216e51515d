# loop model parameters at the bench's corner; source it after decks.sh

estmodel=$root/build/bin/estmodel
[ -x "$estmodel" ] || fail "build/bin/estmodel is missing (run make model)"
[ -n "${SIGNOFF_CSCALE:-}" ] || fail "SIGNOFF_CSCALE is not set"
cscale=$SIGNOFF_CSCALE
fit_skew=50e-12
fit_cycles=12
fit_current=2e-6
# the seed's preset: within 0.05% of 6.4 GHz, as the loop bench's runs start from it
seed_tolerance=0.0005
# zero-skew cycles with the pumps on before a train, from the first reference edge after the settle
fit_baseline=$(awk -v t="$point_ns" -v s="$train_start" 'BEGIN { print s - int((t - 0.5) / 2.5) - 1 }')

# runs "$@" and prints its wall time
timed() {
    local name=$1 start=$SECONDS
    shift
    "$@"
    echo "$bench: $name took $(( SECONDS - start )) s" >&2
}

# a figure of a name = value listing
value_of() {
    local found
    found=$(awk -F' = ' -v k="$2" '$1 == k { print $2 }' "$1" | tail -n 1)
    [ -n "$found" ] || fail "no $2 in $1"
    echo "$found"
}

# a .meas result as ngspice prints it
meas_of() {
    local found
    found=$(awk -v k="$2" '$1 == k && $2 == "=" { print $3 }' "$1" | tail -n 1)
    [ -n "$found" ] || fail "no $2 in $1"
    echo "$found"
}

# a capacitor of the top netlist, {VALUE*cscale}, in farads at this corner
capacitance() {
    local text=${1//[\{\}]/}
    awk -v c="${text%\*cscale}" -v s="$cscale" 'BEGIN {
        n = split("f p n u", unit, " "); split("1e-15 1e-12 1e-9 1e-6", scale, " ")
        for (i = 1; i <= n; i++)
            if (sub(unit[i] "$", "", c)) { c = c * scale[i]; break }
        if (c + 0 <= 0 || s + 0 <= 0) exit 1
        printf "%.6g", c * s }' || fail "capacitor '$1' is not {VALUE*cscale}"
}

# one parameter line with its source
param() {
    printf '%s = %s  # %s\n' "$1" "$2" "$3"
}

# tuning curves

# the osc bench's deck itself on the nominal cells; it writes osc_curves.dat
fit_osc() {
    {
        echo "osc deck for the loop model"
        echo ".include $SIGNOFF_HEADER"
        echo ".include cells_nominal.spice"
        sed 1d "$root/benches/osc.sp"
    } > fit_osc.sp
    rm -f osc_curves.dat
    run_spice fit_osc
    local rows
    rows=$(awk '!/^#/ && NF >= 3 && $3 > 0' osc_curves.dat 2>/dev/null | wc -l)
    [ "$rows" -eq 40 ] || fail "osc deck gave $rows of 40 tuning points (see $SIGNOFF_DIR/fit_osc.log)"
    grep -q '^band_6g4 = ' fit_osc.log || fail "osc deck found no band for $target GHz (see fit_osc.log)"
    local band vctrl
    band=$(value_of fit_osc.log band_6g4)
    vctrl=$(value_of fit_osc.log vctrl_6g4_v)
    printf '%s %.5f %s\n' "$band" "$vctrl" "$target" > nominal_preset.txt
}

# band lines from osc_curves.dat, vctrl rising
curve_lines() {
    local band
    for band in 0 1 2 3 4 5 6 7; do
        awk -v b="$band" '$1 == b && !/^#/ { printf "%s %.6e\n", $2, $3 * 1e9 }' osc_curves.dat | sort -g \
            | awk -v b="$band" '{ s = s sprintf(" %s:%s", $1, $2) } END { printf "band%d_points =%s\n", b, s }'
    done
}

# the preset band's line from the preset points of VARIANT_points.txt, its end segments carried
# on to the window's edges; every other band gets a copy of it, because the parameter file needs
# all eight and the model runs with the band written, so no band search reads them
preset_band_lines() {
    local band=$1 points=$2 line
    line=$(sort -g "$points" | awk -v lo="$window_lo" -v hi="$window_hi" '
        BEGIN { n = 0 }
        { v[n] = $1; f[n] = $2 * 1e9; n++ }
        END {
            if (n < 2 || v[0] == v[n - 1]) exit 1
            first = f[0] + (lo - v[0]) * (f[1] - f[0]) / (v[1] - v[0])
            last = f[n - 1] + (hi - v[n - 1]) * (f[n - 1] - f[n - 2]) / (v[n - 1] - v[n - 2])
            s = ""
            if (lo < v[0]) s = s sprintf(" %s:%.6e", lo, first)
            for (i = 0; i < n; i++) if (i == 0 || v[i] > v[i - 1]) s = s sprintf(" %s:%.6e", v[i], f[i])
            if (hi > v[n - 1]) s = s sprintf(" %s:%.6e", hi, last)
            print s }') || fail "fewer than two preset points in $points"
    local k
    for k in 0 1 2 3 4 5 6 7; do
        if [ "$k" = "$band" ]; then
            echo "band${k}_points =$line  # preset points of band $band, ends carried to the window ($points)"
        else
            echo "band${k}_points =$line  # copy of band $band, not run"
        fi
    done
}

# bias generator and pumps at dc

# control lines that print both pumps' currents at the operating point as STATE_cpi and STATE_cpp
pump_currents() {
    printf '%s\n' op "let cpi = i(vforce)" "let cpp = i(vtf)" "echo \"$1_cpi = \$&cpi\"" "echo \"$1_cpp = \$&cpp\""
}

# bias generator, hold and both pumps in the top's order, so that the seed gives them the
# offsets of the whole deck; vtail free for its rest and source resistance, then held at its
# rest for the pump currents, which are switched statically. The shunts and the gray sequence of
# the trim are the pump bench's, which the dc solver needs for the source nodes of switched-off
# units (10 pA at most against microamperes).
bias_deck() {
    local variant=$1 v=$2
    cat <<EOF
fit bias and pumps, $variant
.include $SIGNOFF_HEADER
$seed_option
.include cells_$variant.spice
.option rshunt=1e10

vdd vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k
vhold hold 0 0
vforce vctrl 0 $v
itail 0 vtail dc 0
vtf vtf 0 dc 0
rtf vtf vtail 1e12
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vcode code 0 0
bc0 c0 0 v=floor(v(code)) - 2*floor(v(code)/2)
bc1 c1 0 v=floor(v(code)/2) - 2*floor(v(code)/4)
bc2 c2 0 v=floor(v(code)/4) - 2*floor(v(code)/8)
bc3 c3 0 v=floor(v(code)/8) - 2*floor(v(code)/16)
bc4 c4 0 v=floor(v(code)/16) - 2*floor(v(code)/32)
bt0 t0s 0 v={vdd}*(v(c0) + v(c1) - 2*v(c0)*v(c1))
bt1 t1s 0 v={vdd}*(v(c1) + v(c2) - 2*v(c1)*v(c2))
bt2 t2s 0 v={vdd}*(v(c2) + v(c3) - 2*v(c2)*v(c3))
bt3 t3s 0 v={vdd}*(v(c3) + v(c4) - 2*v(c3)*v(c4))
bt4 t4s 0 v={vdd}*v(c4)
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rt3 t3s t3 1k
rt4 t4s t4 1k

xbias en vctrl vbp vbn vtail vdd 0 est_bias
xhold hold vctrl vdd 0 est_hold
xcpi vbn up upb dn dnb t0 t1 t2 t3 t4 vctrl vdd 0 est_cpi
xcpp vbn up upb dn dnb t0 t1 t2 t3 t4 $(prop_nodes) vtail vdd 0 est_cpp

.control
set wr_singlescale
dc itail -$fit_current $fit_current $fit_current
wrdata fit_bias_${variant}_resistance.txt v(vtail)
dc vforce $window_lo $window_hi 0.02
wrdata fit_bias_${variant}_rest.txt v(vtail)
op
let rest = v(vtail)
echo "vtail_rest_v = \$&rest"
alter vtf dc = \$&rest
alter rtf = 1m
$(pump_currents idle)
alter vup dc = $vdd
alter vupb dc = 0
$(pump_currents up)
alter vup dc = 0
alter vupb dc = $vdd
alter vdn dc = $vdd
alter vdnb dc = 0
$(pump_currents dn)
option rshunt=1e9
dc vcode 0.5 31.5 1
wrdata fit_bias_${variant}_trim_on.txt i(vforce)
.endc
.end
EOF
}

fit_bias() {
    local variant=$1 v=$2 tag=fit_bias_$1
    bias_deck "$variant" "$v" > "$tag.sp"
    run_spice "$tag"
    # pump currents as magnitudes: up sinks from vctrl and sources into vtail, dn the other way
    local name
    for name in idle_cpi idle_cpp up_cpi up_cpp dn_cpi dn_cpp; do
        local "$name=$(value_of "$tag.log" "$name")"
    done
    echo "vtail_rest_v = $(value_of "$tag.log" vtail_rest_v)" > "$tag.values"
    awk -v i0="$idle_cpi" -v p0="$idle_cpp" -v iu="$up_cpi" -v pu="$up_cpp" -v id="$dn_cpi" -v pd="$dn_cpp" 'BEGIN {
        a = i0 - iu; b = id - i0; c = pu - p0; d = p0 - pd
        if (a <= 0 || b <= 0 || c <= 0 || d <= 0) exit 1
        printf "i_cpi_up_a = %.6e\ni_cpi_dn_a = %.6e\ni_cpp_up_a = %.6e\ni_cpp_dn_a = %.6e\n", a, b, c, d }' \
        >> "$tag.values" || fail "$variant: a pump current has the wrong sign (see $tag.log)"

    # source resistance from -I, 0 and +I; rest against vctrl by least squares over the window
    awk -v i="$fit_current" 'NR > 0 && NF >= 2 { v[n++] = $2 } END {
        if (n != 3) exit 1
        printf "r_prop_ohm = %.6g\n", (v[2] - v[0]) / (2 * i) }' "$tag"_resistance.txt >> "$tag.values" \
        || fail "$variant: no source resistance in ${tag}_resistance.txt"
    awk 'NF >= 2 && $1 + 0 == $1 { n++; sx += $1; sy += $2; sxx += $1 * $1; sxy += $1 * $2 } END {
        if (n < 5) exit 1
        slope = (n * sxy - sx * sy) / (n * sxx - sx * sx)
        printf "prop_rest_slope = %.6g\nprop_rest_offset_v = %.6g\n", slope, (sy - slope * sx) / n }' \
        "$tag"_rest.txt >> "$tag.values" || fail "$variant: no rest of vtail in ${tag}_rest.txt"

    # dn ratio of codes -16 .. 15 against code 0, with dn on less the idle current; step j of the
    # sweep sets the code j xor j/2, unsigned. The idle current is taken once, because with both
    # halves steered into the dumps it is a nanoampere of leakage against microamperes, and its own
    # sweep over the codes loses its operating point at ff.
    awk -v idle="$idle_cpi" 'NF >= 2 && $1 + 0 == $1 {
        g = 0; w = 1
        for (k = 0; k < 5; k++) { g += w * ((int(n / w) + int(n / (2 * w))) % 2); w *= 2 }
        d[g] = $2 - idle; n++ } END {
        if (n != 32 || d[0] == 0) exit 1
        line = "trim_ratios ="
        for (c = -16; c <= 15; c++)
            line = line sprintf(" %.5f", d[(c + 32) % 32] / d[0])
        print line }' "$tag"_trim_on.txt >> "$tag.values" || fail "$variant: no trim sweep in ${tag}_trim_on.txt"
}

# hold level at dc, and its time constant from a release of vctrl at the window's low edge
fit_hold() {
    local variant=$1 tag=fit_hold_$1
    cat > "$tag.sp" <<EOF
fit hold, $variant
.include $SIGNOFF_HEADER
$seed_option
.include cells_$variant.spice

vdd vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k
vholds holds 0 dc {vdd} pulse(0 {vdd} 1n 20p 20p 100n 200n)
rholds holds hold 1k
c1 vctrl 0 $c1

* the bias generator as vctrl's load
xbias en vctrl vbp vbn vtail vdd 0 est_bias
xhold hold vctrl vdd 0 est_hold

.ic v(vctrl)=$window_lo
.control
op
let level = v(vctrl)
let target = level - (level - $window_lo) / 2.718281828
echo "vctrl_hold_v = \$&level"
set target = "\$&target"
tran 10p 40n
meas tran t_e when v(vctrl)=\$target rise=1
let tau = t_e - 1n
echo "tau_hold_s = \$&tau"
.endc
.end
EOF
    run_spice "$tag"
    printf 'vctrl_hold_v = %s\ntau_hold_s = %s\n' "$(value_of "$tag.log" vctrl_hold_v)" \
        "$(value_of "$tag.log" tau_hold_s)" > "$tag.values"
}

# monitor tap step: the capture bench's deck over its first two cycles
fit_monitor() {
    {
        echo "monitor taps for the loop model"
        echo ".include $SIGNOFF_HEADER"
        echo ".include cells_nominal.spice"
        sed -n '2,/^\.control/p' "$root/benches/capture.sp" | sed '$d'
        cat <<EOF
.control
tran 1p 4n 0 1p
let half = 0.5*v(vdd)[0]
meas tran tr1 when v(xmon.r1)=half rise=2
meas tran tr9 when v(xmon.r9)=half rise=2
meas tran tf1 when v(xmon.f1)=half rise=2
meas tran tf10 when v(xmon.f10)=half rise=2
let tau_s = ((tr9 - tr1) + (tf10 - tf1))/17
echo "monitor_tau_s = \$&tau_s"
.endc
.end
EOF
    } > fit_monitor.sp
    run_spice fit_monitor
    printf 'monitor_tau_s = %s\n' "$(value_of fit_monitor.log monitor_tau_s)" > fit_monitor.values
}

# phase detector reset overlap: the pfd bench's deck
fit_pfd() {
    {
        echo "phase detector for the loop model"
        echo ".include $SIGNOFF_HEADER"
        echo ".include cells_nominal.spice"
        sed 1d "$root/benches/pfd.sp"
    } > fit_pfd.sp
    run_spice fit_pfd
    awk -v o="$(meas_of fit_pfd.log overlap_ps)" 'BEGIN { printf "t_ov_s = %.6e\n", o * 1e-12 }' > fit_pfd.values
}

# one seed point in another band, against the corrected curves
fit_seed_check() {
    local band
    read -r band _ < seed_preset.txt
    band=$(( band >= 2 ? band - 2 : band + 2 ))
    local centre
    centre=$(awk -v a="$window_lo" -v b="$window_hi" 'BEGIN { printf "%.4f", (a + b) / 2 }')
    local result
    result=$(open_point cells_seed.spice "$band" "$centre" seed_check)
    echo "$band $centre ${result%% *}" > seed_check.txt
}

# train and its gains; the up trains also carry the divider's nodes
fit_train() {
    local variant=$1 sign=$2 s=$fit_skew nodes=""
    [ "$sign" = dn ] && s=$(awk -v x="$fit_skew" 'BEGIN { print -x }')
    [ "$sign" = up ] && nodes=divider
    train_deck "$variant" "$sign" "$s" "$fit_cycles" $nodes
    run_spice "train_${variant}_$sign"
    train_gains "$variant" "$sign" "$s" "$fit_cycles" > "fit_kick_${variant}_$sign.txt" \
        || fail "kick measurement failed on $variant $sign"
}

# each pump's charge at zero skew and the leak on C1, from cycles 9 to 11 of the UP train, in
# which both pumps fire at zero skew from the settle on: vctrl's slope, vtail's mean against its
# rest over the period before the settle, and the skew that the phase detector sees there.
# Writes leak_VARIANT.txt and prints the leak's parameter line.
leak_line() {
    local variant=$1 params=$2 wave=train_$1_up.txt period=2.5e-9
    local at9 at10 at11 at12 before settle v9 v11 lag skew
    read -r at9 at10 at11 at12 < <(awk 'BEGIN { for (k = 9; k <= 12; k++) printf "%.4e ", 0.5e-9 + k * 2.5e-9; print "" }')
    settle=$(awk -v t="$point_ns" 'BEGIN { printf "%.4e", t * 1e-9 }')
    before=$(awk -v t="$point_ns" 'BEGIN { printf "%.4e", t * 1e-9 - 2.5e-9 }')
    v9=$(column_mean "$wave" "v(xcore.vctrl)" "$at9" "$at10")
    v11=$(column_mean "$wave" "v(xcore.vctrl)" "$at11" "$at12")
    local vc_off vt_off vc_on vt_on
    vc_off=$(column_mean "$wave" "v(xcore.vctrl)" "$before" "$settle")
    vt_off=$(column_mean "$wave" "v(xcore.vtail)" "$before" "$settle")
    vc_on=$(column_mean "$wave" "v(xcore.vctrl)" "$at9" "$at12")
    vt_on=$(column_mean "$wave" "v(xcore.vtail)" "$at9" "$at12")
    lag=$("$estmeas" lag --wave "$wave" --from-signal "v(ref)" --from-level "$half" --to-signal "v(fb)" \
        --to-level "$half" --from "$at9" --to "$at12" | awk -F' = ' '$1 == "lag_mean_s" { print $2 }')
    [ -n "$v9" ] && [ -n "$v11" ] && [ -n "$vc_off" ] && [ -n "$vt_off" ] && [ -n "$vc_on" ] && [ -n "$vt_on" ] \
        && [ -n "$lag" ] || fail "$variant: no vctrl slope, vtail shift or skew in $wave"
    skew=$(awk -v l="$lag" -v p="$period" 'BEGIN { printf "%.6e", (l > p / 2) ? l - p : l }')

    # vtail's rest follows vctrl, which has moved since the settle
    local rest_slope shift slope
    rest_slope=$(awk '$1 == "prop_rest_slope" { print $3 }' "$params")
    [ -n "$rest_slope" ] || fail "no prop_rest_slope in $params"
    shift=$(awk -v a="$vt_on" -v b="$vt_off" -v s="$rest_slope" -v c="$vc_on" -v d="$vc_off" \
        'BEGIN { printf "%.6e", a - b - s * (c - d) }')
    slope=$(awk -v a="$v9" -v b="$v11" -v p="$period" 'BEGIN { printf "%.6e", (b - a) / (2 * p) }')
    "$estmodel" leak --params "$params" --slope "$slope" --skew "$skew" --prop-shift "$shift" > "leak_$variant.txt" \
        || fail "$variant: the leak could not be fitted"
    echo "skew_ps = $(awk -v s="$skew" 'BEGIN { printf "%.3f", s * 1e12 }')" >> "leak_$variant.txt"
    param vctrl_leak_a "$(value_of "leak_$variant.txt" vctrl_leak_a)" \
        "vctrl from $v9 to $v11 V over zero-skew cycles 9 to 11 at skew $skew s (train_${variant}_up)"
}

# The seed's preset as the loop bench finds it: the band from probes at the window's centre, and
# vctrl within seed_tolerance with the ring and divider nodes written, so that the model and loop
# benches run the same decks and share them (run_spice). Where the target lies beyond the
# window's edge in that band, it moves one band at a time.
fit_seed_preset() {
    local band="" step message needed
    for step in 1 2 3; do
        if message=$( (open_divider=1; find_preset seed "$seed_tolerance" $band) 2>&1 ); then
            [ -n "$message" ] && echo "$message" >&2
            return 0
        fi
        echo "$message" >&2
        read -r needed band < <(echo "$message" \
            | sed -n "s/.*needs vctrl \([0-9.]*\) V in band \([0-7]\), outside the control window.*/\1 \2/p")
        [ -n "$needed" ] && [ -n "$band" ] || fail "seed preset failed"
        if awk -v v="$needed" -v hi="$window_hi" 'BEGIN { exit !(v > hi) }'; then
            band=$(( band - 1 ))
        else
            band=$(( band + 1 ))
        fi
        [ "$band" -ge 0 ] && [ "$band" -le 7 ] || fail "no band reaches $target GHz with the seed"
    done
    fail "no seed preset after three bands"
}

# divider delay and bias start-up from a run with the pumps off until point_ns and the divider's
# nodes written: an up train before its pumps are enabled unless another run is given
fit_divider_and_start() {
    local variant=$1 wave=${2:-train_$1_up.txt}
    echo "${wave%.txt}" > "fit_div_$variant.from"
    local from=12e-9 to
    to=$(awk -v t="$point_ns" 'BEGIN { print (t - 1) * 1e-9 }')
    local d1 d2 d3 start
    d1=$("$estmeas" lag --wave "$wave" --from-signal ring --from-level 0 --from-falling \
        --to-signal half_diff --to-level 0 --from "$from" --to "$to") || fail "$variant: no ring-to-divider lag"
    d2=$("$estmeas" lag --wave "$wave" --from-signal half_diff --from-level 0 \
        --to-signal "v(xcore.half)" --to-level "$half" --from "$from" --to "$to") || fail "$variant: no converter lag"
    d3=$("$estmeas" lag --wave "$wave" --from-signal "v(xcore.half)" --from-level "$half" \
        --to-signal "v(fbdiv)" --to-level "$half" --from "$from" --to "$to") || fail "$variant: no divider lag"
    start=$("$estmeas" startup --wave "$wave" --signal "v(clk)" --level "$half" \
        --settle-from "$(awk -v t="$to" 'BEGIN { print t - 4e-9 }')" --to "$to") || fail "$variant: no start-up time"
    {
        awk -v a="$(echo "$d1" | awk -F' = ' '$1 == "lag_mean_s" { print $2 }')" \
            -v b="$(echo "$d2" | awk -F' = ' '$1 == "lag_mean_s" { print $2 }')" \
            -v c="$(echo "$d3" | awk -F' = ' '$1 == "lag_mean_s" { print $2 }')" \
            'BEGIN { if (a == "" || b == "" || c == "") exit 1; printf "t_div_s = %.6e\n", a + b + c }' \
            || fail "$variant: a divider lag is missing"
        echo "$start" | awk -F' = ' '$1 == "startup_s" { printf "t_bias_s = %s\n", $2; found = 1 } END { exit !found }' \
            || fail "$variant: no start-up time"
    } > "fit_div_$variant.values"
}

# parameter files

# every parameter but the proportional gains; $2 is the curve source
common_lines() {
    local variant=$1
    local bias=fit_bias_$variant.values hold=fit_hold_$variant.values div=fit_div_$variant.values
    param f_ref_hz "$fref" "reference"
    param c1_f "$(capacitance "$c1")" "c1 of the top netlist, $c1, at cscale $cscale"
    param prop_up_raises 1 "est_cpp sources into vtail on UP"
    param c_prop_f "$(capacitance "$c2")" "c2 on vtail of the top netlist, $c2, at cscale $cscale"
    param r_prop_ohm "$(value_of "$bias" r_prop_ohm)" "dc sweep of +-$fit_current A into vtail at vctrl $2 V (fit_bias_$variant)"
    param prop_rest_offset_v "$(value_of "$bias" prop_rest_offset_v)" "vtail at rest over the window, line fit (fit_bias_$variant)"
    param prop_rest_slope "$(value_of "$bias" prop_rest_slope)" "vtail at rest over the window, line fit (fit_bias_$variant)"
    param vctrl_lo_v "$window_lo" "control window of the benches"
    param vctrl_hi_v "$window_hi" "control window of the benches"
    param vctrl_hold_v "$(value_of "$hold" vctrl_hold_v)" "est_hold at dc (fit_hold_$variant)"
    param tau_hold_s "$(value_of "$hold" tau_hold_s)" "est_hold releasing C1 from $window_lo V (fit_hold_$variant)"
    local name
    for name in i_cpi_up_a i_cpi_dn_a i_cpp_up_a i_cpp_dn_a; do
        param "$name" "$(value_of "$bias" "$name")" "pumps switched at dc, vctrl $2 V, vtail at rest (fit_bias_$variant)"
    done
    printf '%s  # %s\n' "$(grep '^trim_ratios = ' "$bias")" "est_cpi dn current of each code over code 0 (fit_bias_$variant)"
    param t_ov_s "$(value_of fit_pfd.values t_ov_s)" "pfd bench deck, nominal (fit_pfd)"
    local run
    run=$(cat "fit_div_$variant.from")
    param t_div_s "$(value_of "$div" t_div_s)" "ring to feedback edge with the pumps off ($run)"
    param t_bias_s "$(value_of "$div" t_bias_s)" "start of the ring from zero ($run)"
    param monitor_tau_s "$(value_of fit_monitor.values monitor_tau_s)" "capture deck tap delays, nominal (fit_monitor)"
    param monitor_offsets_s "0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0" "not fitted, the monitor's seeds are not run here"
}

# gains below and above rest, their source, and the ring frequency of the trains, with which
# the model scales them to each band's frequency
gain_lines() {
    printf 'k_prop_below_hz_per_v = %s  # %s\nk_prop_above_hz_per_v = %s  # %s\n' "$1" "$3" "$2" "$3"
    printf 'k_prop_at_hz = %s  # ring frequency of the trains\n' "$4"
}

# proportional gains from the kick trains in band $2, at the rate of their baseline cycles
fit_gains() {
    local variant=$1 band=$2
    local base=fit_${variant}_base.txt
    local g_up g_dn from to freq
    g_up=$(value_of "fit_kick_${variant}_up.txt" g_steady)
    g_dn=$(value_of "fit_kick_${variant}_dn.txt" g_steady)
    from=$(awk -v f="$train_start" 'BEGIN { printf "%.4e", 0.5e-9 + (f - 3) * 2.5e-9 }')
    to=$(awk -v f="$train_start" 'BEGIN { printf "%.4e", 0.5e-9 + (f - 1) * 2.5e-9 }')
    freq=$(frequency "train_${variant}_up.txt" "$from" "$to")
    [ -n "$freq" ] || fail "$variant: no ring frequency before the up train"
    freq=${freq}e9
    local train=(--band "$band" --freq "$freq" --skew "$fit_skew" --cycles "$fit_cycles" --baseline "$fit_baseline"
                 --g-up "$g_up" --g-dn "$g_dn")
    { cat "$base"; gain_lines 1e10 1e10 "first guess" "$freq"; } > "fit_${variant}_guess.txt"
    leak_line "$variant" "fit_${variant}_guess.txt" >> "$base"
    { cat "$base"; gain_lines 1e10 1e10 "first guess" "$freq"; } > "fit_${variant}_guess.txt"
    "$estmodel" propgain --params "fit_${variant}_guess.txt" "${train[@]}" > "fit_gains_$variant.txt" \
        || fail "$variant: proportional gains could not be fitted (g_up $g_up, g_dn $g_dn)"
    local source="model kick train matched to g_steady $g_up up and $g_dn down, $fit_cycles-cycle trains at $fit_skew s"
    { cat "$base"; gain_lines "$(value_of "fit_gains_$variant.txt" k_prop_below_hz_per_v)" \
        "$(value_of "fit_gains_$variant.txt" k_prop_above_hz_per_v)" "$source (train_${variant}_up, train_${variant}_dn)" \
        "$freq"; } \
        > "fit_$variant.txt"
    "$estmodel" propgain --params "fit_$variant.txt" "${train[@]}" > /dev/null || fail "fit_$variant.txt does not load"
}

# dc decks of a variant at vctrl $2, then its trains side by side
fit_variant() {
    local variant=$1 v=$2 up dn
    timed "$variant bias and pumps" fit_bias "$variant" "$v"
    timed "$variant hold" fit_hold "$variant"
    ( timed "$variant up train" fit_train "$variant" up ) & up=$!
    ( timed "$variant dn train" fit_train "$variant" dn ) & dn=$!
    wait "$up" || fail "$variant up train failed"
    wait "$dn" || fail "$variant dn train failed"
}

fit_parameters() {
    local start=$SECONDS
    rm -f fit_nominal.txt fit_seed.txt

    # lane a: the osc deck, the nominal dc decks and trains, the monitor and phase detector decks,
    # and one seed check point once the seed's preset is known; lane b: the seed's preset, found as
    # the loop bench finds it, then its dc decks and trains. Each lane runs at most two decks at once.
    rm -f nominal_preset.txt seed_preset.txt lane_b.pid
    (
        timed "osc deck" fit_osc
        local nominal_v
        read -r _ nominal_v _ < nominal_preset.txt
        fit_variant nominal "$nominal_v"
        timed "monitor taps" fit_monitor
        timed "phase detector" fit_pfd
        while [ ! -s seed_preset.txt ]; do
            if [ -s lane_b.pid ] && ! kill -0 "$(cat lane_b.pid)" 2> /dev/null; then
                fail "the seed's preset failed"
            fi
            sleep 2
        done
        timed "seed check point" fit_seed_check
    ) > lane_a.log & local lane_a=$!
    (
        timed "seed preset" fit_seed_preset
        local seed_v
        read -r _ seed_v _ < seed_preset.txt
        fit_variant seed "$seed_v"
    ) > lane_b.log & local lane_b=$!
    echo "$lane_b" > lane_b.pid
    wait "$lane_a" || fail "a nominal fit step failed"
    wait "$lane_b" || fail "a seed fit step failed"
    fit_files
    echo "$bench: fits took $(( SECONDS - start )) s" >&2
}

# the parameter files from the runs of fit_parameters
fit_files() {
    timed "divider and start-up, nominal" fit_divider_and_start nominal
    timed "divider and start-up, seed" fit_divider_and_start seed

    # nominal file
    local band vctrl
    read -r band vctrl _ < nominal_preset.txt
    { common_lines nominal "$vctrl"; curve_lines | sed 's/$/  # osc deck, nominal (fit_osc)/'; } > fit_nominal_base.txt
    fit_gains nominal "$band"

    # seed file: the nominal curves moved and scaled through the seed's preset points
    local seed_band seed_v
    read -r seed_band seed_v _ < seed_preset.txt
    local points=() check_band check_v check_f v f
    while read -r v f _; do points+=(--point "$v:${f}e9"); done < seed_points.txt
    read -r check_band check_v check_f < seed_check.txt
    "$estmodel" seedcurves --params fit_nominal.txt --band "$seed_band" "${points[@]}" \
        --check "$check_band:$check_v:${check_f}e9" --write fit_seed_bands.txt > fit_seedcurves.txt \
        || fail "seed curves could not be fitted"
    sed 's/^/seed curves: /' fit_seedcurves.txt >&2
    local shift ratio
    shift=$(value_of fit_seedcurves.txt shift_v)
    ratio=$(value_of fit_seedcurves.txt ratio)
    { common_lines seed "$seed_v"; grep '^band[0-7]_points = ' fit_seed_bands.txt \
        | sed "s/\$/  # osc deck moved by $shift V and scaled by $ratio through the seed's points (seed_points, fit_seedcurves)/"; } \
        > fit_seed_base.txt
    fit_gains seed "$seed_band"
}
