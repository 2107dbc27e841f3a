# ----------------------------------------------------------------------------
# cpu_time.sh  CPU minutes of a bench script's simulations
# ----------------------------------------------------------------------------
# Sourced by the command benches. times reports the finished children of the
# calling shell, so it is written to a file rather than read through a pipe,
# whose subshell would count none of them.

print_cpu_minutes() {
    local file
    file=$(mktemp)
    times > "$file"
    awk 'NR == 2 {
        split($1, user, /[ms]/)
        split($2, kernel, /[ms]/)
        printf "cpu_minutes = %.2f\n", (user[1] * 60 + user[2] + kernel[1] * 60 + kernel[2]) / 60
    }' "$file"
    rm -f "$file"
}
