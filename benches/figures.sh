# Shared by the command benches, which define fail before sourcing this file.

# FIGURE FROM A LOG
value() {
  local found
  found=$(sed -n "s/^$1 = \([-+0-9.eE]*\)\$/\1/p" "$2" | tail -n 1)
  [ -n "$found" ] || fail "no $1 in $2"
  echo "$found"
}

# ARITHMETIC
calculate() {
  awk "BEGIN { printf \"%.9g\", $1 }"
}
