#-------------------------------------------------------------------------------
# cpu_time.py  CPU time of the ngspice run that calls it
#-------------------------------------------------------------------------------

import os
import sys

LABEL = "ngspice CPU time"


def stat_fields(pid):
    """(command name, fields after it) of /proc/PID/stat; the name may hold spaces."""
    with open(f"/proc/{pid}/stat") as stat:
        text = stat.read()
    return text[text.index("(") + 1:text.rindex(")")], text[text.rindex(")") + 2:].split()


def ngspice_seconds(pid):
    """User and system CPU seconds of the first ngspice process at or above pid."""
    while pid > 1:
        name, fields = stat_fields(pid)
        if name == "ngspice":
            return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
        pid = int(fields[1])
    raise OSError("no ngspice process above this one")


def line(seconds):
    return f"{LABEL} {seconds:.2f} s"


def main():
    # ngspice runs its shell command through sh, so its process is found by walking up.
    try:
        seconds = ngspice_seconds(os.getppid())
    except (OSError, ValueError, IndexError) as error:
        print(f"\ncpu_time: {error}", file=sys.stderr)
        return 1
    # The leading newline keeps the line whole when ngspice's own buffered output is flushed around it.
    print("\n" + line(seconds), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
