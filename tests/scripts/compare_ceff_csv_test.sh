#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# compare_ceff_csv_test.sh  Ceff CSV comparison on small made-up files
# ----------------------------------------------------------------------------
set -u
compare=tests/scripts/compare_ceff_csv.py
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

expect() {
  local want=$1; shift
  "$@" > "$work/out" 2>&1
  local got=$?
  if [ "$got" != "$want" ]; then
    echo "FAIL: $* exited $got, expected $want"
    cat "$work/out"
    failures=$((failures + 1))
  fi
}

expect_output() {
  if ! grep -q -- "$1" "$work/out"; then
    echo "FAIL: no line matching '$1'"
    cat "$work/out"
    failures=$((failures + 1))
  fi
}

# rows: NAME EDGE FAR_DELAY [LUMPED_DELAY], full delay 100 ps
header="kit,corner,net,shape,driver,arc,edge,slew_ps,c1_ff,r_ohm,c2_ff,lumped_delay_ps,pi_delay_ps,ceff_ff,iterations,final_change,limit,ceff_delay_ps,full_delay_ps,ratio,status,pin,far_delay_ps,full_far_delay_ps,far_slew_ps,full_far_slew_ps,wire_delay_ps,full_wire_delay_ps,driver_slew_ps,full_driver_slew_ps"
row() {
  echo "nokit,typical,nokit/$1,line,dff,CLK to Q,$2,20,1,100,2,${4:-90},95,2.5,2,1e-05,0.001,96,100,0.2,converged,x1/A,$3,150,30,31,50,50,20,21"
}
write() {
  local file=$1; shift
  echo "$header" > "$work/$file"
  while [ $# -gt 0 ]; do row "$1" "$2" "$3" "${4:-90}" >> "$work/$file"; shift 4; done
}

# identical, and just inside and just past 0.1% of the full delay
write base.csv a fall 150 90 b rise 150 90
expect 0 "$compare" "$work/base.csv" "$work/base.csv"
expect_output "falling rows compared: 1, rising rows compared: 1"
write inside.csv a fall 150.0999 90 b rise 150 90
expect 0 "$compare" "$work/base.csv" "$work/inside.csv"
write past.csv a fall 150.1001 90 b rise 150 90
expect 1 "$compare" "$work/base.csv" "$work/past.csv"

# a rising row holds the same limit
write rising_inside.csv a fall 150 90 b rise 150.0999 90
expect 0 "$compare" "$work/base.csv" "$work/rising_inside.csv"
write rising_past.csv a fall 150 90 b rise 150.1001 90
expect 1 "$compare" "$work/base.csv" "$work/rising_past.csv"

# worst of a column in both orders
write two.csv a fall 150 90 c fall 150 90 b rise 150 90
write first.csv a fall 150.05 90 c fall 150.08 90 b rise 150 90
write second.csv a fall 150.08 90 c fall 150.05 90 b rise 150 90
expect 0 "$compare" "$work/two.csv" "$work/first.csv"
expect_output "^far_delay_ps  *0.0800  *0.0000  nokit/c/"
expect 0 "$compare" "$work/two.csv" "$work/second.csv"
expect_output "^far_delay_ps  *0.0800  *0.0000  nokit/a/"

# rows that differ, a missing file, garbled files
write other.csv a fall 150 90 d rise 150 90
expect 1 "$compare" "$work/base.csv" "$work/other.csv"
expect 2 "$compare" "$work/base.csv" "$work/no_such.csv"
expect 2 "$compare" "$work/base.csv"
write repeated.csv a fall 150 90 a fall 150 90
expect 2 "$compare" "$work/base.csv" "$work/repeated.csv"
write word.csv a fall fast 90 b rise 150 90
expect 2 "$compare" "$work/base.csv" "$work/word.csv"
cut -d, -f1-20 "$work/base.csv" > "$work/short.csv"
expect 2 "$compare" "$work/base.csv" "$work/short.csv"
echo "$header" > "$work/empty.csv"
expect 2 "$compare" "$work/base.csv" "$work/empty.csv"

[ "$failures" = 0 ] && echo "compare_ceff_csv: every case as expected"
exit "$failures"
