#!/usr/bin/env bash
# Quick developer loop for one cell: build, Magic DRC between taps + KLayout deck, LVS
# (the same functions make test uses), into build/dev/CELL.
# Usage: scripts/check_cell.sh CELL
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root" && python3 -c "
import sys, os
sys.path.insert(0, 'scripts')
import flow
c = sys.argv[1]
d = os.path.join(flow.BUILD, 'dev', c)
try:
    flow.need_env()
    flow.build(c, out=d)
    w = flow.cell_width(c, d)
    n, errs, cats = flow.drc_between_taps(c, d)
    print('width %.2f um (%d sites, %.2f um2); magic DRC %d; klayout items %d' % (w, round(w/0.46), w*2.72, n, len(cats)))
    for e in errs[:20] + cats[:20]: print('   ', e)
    ok, out = flow.lvs(c, d=d)
    print('LVS match' if ok else 'LVS FAIL (see %s)' % out)
except flow.FlowError as e:
    print('ERROR:', e); sys.exit(1)
" "$1"
