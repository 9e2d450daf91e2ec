#!/usr/bin/env python3
# Show a run's log while it runs

import codecs
import os
import subprocess
import sys
import threading
import time

POLL_S = 0.5
USAGE = "usage: follow.py LOG -- COMMAND [ARGUMENT ...]"


def identity(path):
    try:
        status = os.stat(path)
    except FileNotFoundError:
        return None
    return status.st_ino, status.st_mtime_ns


class Follower:
    """Copies what is added to a log file to a stream, across the file's replacement."""

    def __init__(self, path, out):
        self.path = path
        self.out = out
        self.handle = None
        self.seen = False
        self.stale = identity(path)
        self.decoder = None

    def poll(self):
        # Copy what was added, and let go of a replaced file after its last lines
        if self.handle is not None:
            self.copy()
            try:
                status = os.stat(self.path)
            except FileNotFoundError:
                status = None
            if status is None or status.st_ino != os.fstat(self.handle.fileno()).st_ino:
                self.close()
            elif status.st_size < self.handle.tell():
                self.handle.seek(0)
                self.copy()

        # Open the log once this run writes it, skipping an earlier run's
        if self.handle is None:
            found = identity(self.path)
            if found is None or found == self.stale:
                return
            try:
                self.handle = open(self.path, "rb")
            except FileNotFoundError:
                return
            self.stale = None
            self.seen = True
            self.decoder = codecs.getincrementaldecoder("utf-8")(errors="replace")
            self.copy()

    def copy(self):
        text = self.handle.read()
        if text:
            self.out.write(self.decoder.decode(text))
            self.out.flush()

    def close(self):
        if self.handle is not None:
            self.handle.close()
            self.handle = None


def run(log, command, out=None, poll_s=POLL_S):
    """Run command, copy log to out as it grows, and return the command's exit status.

    The command's own output is held back until the log is copied to its end, so that a
    summary printed as the command exits comes after the log's last lines. A command that
    succeeds without ever writing the log gives status 1, because the log's path is then
    wrong and nothing was shown.
    """
    out = out or sys.stdout
    follower = Follower(log, out)
    print(f"follow: showing {log} while {command[0]} runs", file=sys.stderr, flush=True)
    try:
        process = subprocess.Popen(command, stdout=subprocess.PIPE)
    except OSError as error:
        print(f"follow: cannot run {command[0]}: {error}", file=sys.stderr)
        return 127

    # Collect the command's output beside the log
    held = []
    reader = threading.Thread(target=lambda: held.extend(iter(process.stdout.read1, b"")))
    reader.start()

    # Follow the log until the command ends
    try:
        while process.poll() is None:
            follower.poll()
            time.sleep(poll_s)
    except KeyboardInterrupt:
        process.wait()
    follower.poll()
    follower.close()
    reader.join()
    process.stdout.close()
    out.write(b"".join(held).decode(errors="replace"))
    out.flush()

    # Give a signal's death the shell's status
    status = process.returncode if process.returncode >= 0 else 128 - process.returncode
    if not follower.seen:
        print(f"follow: {log} was never written", file=sys.stderr)
        return status or 1
    return status


def main(argv):
    if len(argv) < 3 or argv[1] != "--":
        print(USAGE, file=sys.stderr)
        return 2
    return run(argv[0], argv[2:])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
