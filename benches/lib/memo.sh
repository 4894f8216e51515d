# keys of the memo that lets the model and loop benches share decks (decks.sh, run_spice);
# tests/memo checks them

# prints a deck's key: its text without the title line, with each included file's text (comment
# lines left out) in place of its name, and the .spiceinit beside it
memo_key() {
    local deck=$1 line file
    [ -f "$deck" ] || { echo "memo_key: no deck $deck" >&2; return 1; }
    [ -f .spiceinit ] || { echo "memo_key: no .spiceinit beside $deck" >&2; return 1; }
    {
        sed 1d "$deck" | while IFS= read -r line; do
            if [[ "$line" =~ ^\.include[[:space:]]+([^[:space:]]+) ]]; then
                file=${BASH_REMATCH[1]}
                [ -f "$file" ] || { echo "memo_key: $deck includes $file, which is missing" >&2; exit 1; }
                echo ".include of $(grep -v '^\*' "$file" | sha256sum | cut -d' ' -f1)"
            else
                printf '%s\n' "$line"
            fi
        done || exit 1
        echo "spiceinit"
        cat .spiceinit
    } | sha256sum | cut -c1-40
    [ "${PIPESTATUS[0]}" -eq 0 ]
}

# files that a deck writes with wrdata, by the names in the deck
memo_outputs() {
    sed -n 's/^[[:space:]]*wrdata[[:space:]]\{1,\}\([^[:space:]]\{1,\}\).*/\1/p' "$1"
}
