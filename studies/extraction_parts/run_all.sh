#!/bin/bash
set -e -o pipefail
cd "${STUDY_OUT:-$(dirname "$0")/../../build/study/extraction_parts}"

export PDK=ihp-sg13g2

# ONE RUN
run_one() {
    cd "$1"
    rm -f sparam.txt run.log run.time
    /usr/bin/time -f "%e s wall, %U s user" -o run.time ngspice -b run.sp > run.log 2>&1
}
export -f run_one

# TWO AT ONCE
for folder in "$@"; do echo "$folder"; done | xargs -P 2 -I {} bash -c 'run_one {}'
