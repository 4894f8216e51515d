# shared by every command bench that starts ngspice runs of its own

# signoff counts a command as one core while it runs eight points at once, so a command holds
# each run back while the machine's ngspice processes already fill its cores
# nproc alone follows OMP_NUM_THREADS, and one bench run under signoff saw a count of 1
cores=$(nproc --all)

# $1: how many ngspice runs of the bench's own are going. A bench with none starts at once, so a
# full machine slows every bench but starves none: a replica bench that waited for a free core
# beside the loop and model benches of a sign-off run went past its time-out without one run.
# Only runs at the bench's own niceness ($niceness, 0 unless set) or a higher priority count, so
# the runs of a bench at niceness 10 never hold back the loop and model benches' runs.
wait_for_core() {
    local own=${1:-0} running
    [[ "$own" =~ ^[0-9]+$ ]] || { echo "wait_for_core: '$own' is not a count" >&2; return 1; }
    [ "$own" -eq 0 ] && return 0
    while :; do
        running=$(ps -e -o ni= -o comm= | awk -v n="${niceness:-0}" '$2 == "ngspice" && $1 <= n' | wc -l)
        [ "${running:-0}" -lt "$cores" ] && return 0
        sleep $(( 1 + RANDOM % 3 ))
    done
}

# niceness of the bench's ngspice runs: $1, unless ESTLOCK_NICE sets it
set_niceness() {
    niceness=${ESTLOCK_NICE:-$1}
    [[ "$niceness" =~ ^[0-9]+$ ]] && [ "$niceness" -le 19 ] \
        || { echo "ESTLOCK_NICE '$niceness' is not a niceness of 0 to 19" >&2; exit 1; }
}
