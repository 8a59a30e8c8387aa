# Flow run folder under build

`flow/run.sh` first refused every run folder inside the repository. `signoff sim signoff/gavra.toml flow --corner tt` then failed within a second with exit code 2, because signoff gives the command a run folder under `build/signoff/`, which is part of the working copy but ignored by git. The script now accepts run folders under `build/` and still refuses one among the sources. It also clears the flow's `logs`, `objects`, `reports` and `results` folders at the start, so a stale report can never be read after a failed step.
