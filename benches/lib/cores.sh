# shared by every command bench that starts ngspice runs of its own

# signoff counts a command as one core while it runs eight points at once, so a command holds
# each run back while the machine's ngspice processes already fill its cores
# nproc alone follows OMP_NUM_THREADS, and one bench run under signoff saw a count of 1
cores=$(nproc --all)
wait_for_core() {
    local running
    while :; do
        running=$(pgrep -c -x ngspice || true)
        [ "${running:-0}" -lt "$cores" ] && return 0
        sleep $(( 1 + RANDOM % 3 ))
    done
}
