"""Progress of the main job: ngspice runs done of the most it can still take, reused runs
marked, elapsed and time left (tqdm); quiet where stderr is not a terminal, so that a CI log
holds the job's stage lines and failures only.

The most it can take is known before the first run (flow.run_budget: the search's budget
a net, the replays, the whole-path runs); as a net's search ends short of its budget the
count left shrinks (ngspice.run_rounds tells `unused`)."""
import sys
from pathlib import Path

from tqdm import tqdm


class Progress:
    def __init__(self, total, work, stream=None):
        self.stream = stream or sys.stderr
        self.work = Path(work).resolve()
        self.tty = self.stream.isatty()
        self.counts = dict(run=0, reused=0, shared=0, failed=0)
        self.finished = []          # run folders, in the order they ended well
        self.total, self.done = total, 0
        self.bar = tqdm(total=total, unit="run", file=self.stream, disable=not self.tty,
                        dynamic_ncols=True, smoothing=0.1,
                        bar_format="{l_bar}{bar}| {n_fmt}/{total_fmt} runs at most "
                                   "[{elapsed}<{remaining}]{postfix}")

    def rel(self, folder):
        f = Path(folder)
        return f.relative_to(self.work) if self.work in f.parents else f

    def __call__(self, folder, error, how=None):
        self.counts["failed" if error else how or "run"] += 1
        if not error:
            self.finished.append(Path(folder))
        self.done += 1
        self.total = max(self.total, self.done)
        self.bar.update(1)
        reused = self.counts["reused"] + self.counts["shared"]
        if reused:
            self.bar.set_postfix_str(f"{reused} reused", refresh=False)
        if error:
            self.say(f"FAILED {self.rel(folder)}: {error}")

    def unused(self, n):
        """A net ended `n` runs short of its budget."""
        if n:
            self.total = max(self.done, self.total - n)
            self.bar.total = self.total
            self.bar.refresh()

    def say(self, line):
        """A line of its own above the bar (or just the line, without a terminal)."""
        if self.tty:
            self.bar.write(line, file=self.stream)
        else:
            print(line, file=self.stream, flush=True)

    def close(self):
        self.bar.close()

    def line(self):
        c = self.counts
        return (f"{c['run']} ngspice runs simulated, {c['reused'] + c['shared']} reused"
                + (f", {c['failed']} failed" if c["failed"] else ""))
