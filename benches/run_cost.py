MARKS = {"cpu_s": "Total analysis time (seconds) =",
         "time_points": "Transient timepoints =",
         "newton_iterations": "Transient iterations ="}


def run_cost(log):
    # the last rusage of the log is the transient's
    cost = {}
    for name, mark in MARKS.items():
        lines = [line for line in log.splitlines() if line.strip().startswith(mark)]
        if not lines:
            raise ValueError(f"no '{mark}' in the log")
        try:
            cost[name] = float(lines[-1].split("=")[1])
        except ValueError:
            raise ValueError(f"garbled '{lines[-1].strip()}' in the log") from None
    return cost
