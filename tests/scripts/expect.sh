# ----------------------------------------------------------------------------
# expect.sh  exit-status helper sourced by the script tests
# ----------------------------------------------------------------------------
failures=0

# expect STATUS COMMAND...: counts a failure when COMMAND exits otherwise
expect() {
  local want=$1; shift
  "$@" > /dev/null 2>&1
  local got=$?
  if [ "$got" != "$want" ]; then
    echo "FAIL: $* exited $got, expected $want"
    failures=$((failures + 1))
  fi
}
