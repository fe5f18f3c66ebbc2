#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# check_pending_test.sh  pending list rules on good and bad lists
# ----------------------------------------------------------------------------
set -u
cases=tests/cases/pending
source tests/scripts/expect.sh

expect 0 signoff/check_pending "$cases/good" liberty
expect 1 signoff/check_pending "$cases/spec_row" liberty
expect 1 signoff/check_pending "$cases/corner_built" liberty
expect 1 signoff/check_pending "$cases/corner_built_sg13g2" liberty
expect 2 signoff/check_pending "$cases/no_such_list" liberty
expect 2 signoff/check_pending "$cases/good" no_such_folder
expect 0 signoff/check_pending signoff/pending liberty

[ "$failures" = 0 ] && echo "check_pending: every case as expected"
exit "$failures"
