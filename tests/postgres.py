# Throwaway PostgreSQL server

import os
import pwd
import re
import shutil
import socket
import stat
import subprocess
import tempfile
import time
from pathlib import Path
from urllib.parse import quote

import pytest

SERVER_ROOT = Path("/usr/lib/postgresql")
SERVER_TOOLS = ["initdb", "pg_ctl", "postgres", "pg_isready", "createdb"]
DATABASE = "studies"
SUPERUSER = "postgres"
READY_POLLS = 100
POLL_PAUSE_S = 0.1
COMMAND_TIMEOUT_S = 120

# Longest socket path that the server accepts, from sun_path less its NUL
SOCKET_PATH_MAX = 107


def server_bin():
    """The bin folder of the newest installed Debian PostgreSQL server, or a failure naming what is missing."""
    majors = sorted((int(path.name) for path in SERVER_ROOT.glob("*") if re.fullmatch(r"\d+", path.name)),
                    reverse=True)
    if not majors:
        pytest.fail(f"no PostgreSQL server is installed: {SERVER_ROOT}/<major>/bin/initdb is missing "
                    f"(install the Debian package postgresql)", pytrace=False)
    for major in majors:
        folder = SERVER_ROOT / str(major) / "bin"
        if all(os.access(folder / tool, os.X_OK) for tool in SERVER_TOOLS):
            return folder

    # Name what the newest version lacks
    folder = SERVER_ROOT / str(majors[0]) / "bin"
    missing = [tool for tool in SERVER_TOOLS if not os.access(folder / tool, os.X_OK)]
    pytest.fail(f"PostgreSQL {majors[0]} is incomplete: {', '.join(missing)} missing from {folder} "
                f"(install the Debian package postgresql-{majors[0]})", pytrace=False)


def server_user():
    """The prefix that runs a command as the owner of the server, and that owner's uid and gid."""
    if os.geteuid() != 0:
        return [], os.geteuid(), os.getegid()
    try:
        owner = pwd.getpwnam(SUPERUSER)
    except KeyError:
        pytest.fail(f"the tests run as root and the system user {SUPERUSER} is missing "
                    f"(the Debian package postgresql creates it)", pytrace=False)
    runuser = shutil.which("runuser")
    if runuser is None:
        pytest.fail("the tests run as root and runuser is not on PATH (Debian package util-linux)", pytrace=False)
    return [runuser, "-u", SUPERUSER, "--"], owner.pw_uid, owner.pw_gid


def free_port():
    """A TCP port number that the kernel reports free."""
    with socket.socket(socket.AF_INET, socket.SOCK_STREAM) as probe:
        probe.bind(("127.0.0.1", 0))
        return probe.getsockname()[1]


def database_url(socket_folder, port, database=DATABASE):
    """SQLAlchemy URL of a database behind the Unix socket of a server."""
    return (f"postgresql+psycopg2://{SUPERUSER}@/{database}"
            f"?host={quote(str(socket_folder), safe='/')}&port={port}")


def closed_parents(folder, uid):
    """Ancestors of folder that the server user can't enter."""
    if uid == os.geteuid():
        return []
    return [parent for parent in Path(folder).parents
            if parent.stat().st_uid != uid and not parent.stat().st_mode & stat.S_IXOTH]


def log_tail(log, lines=40):
    text = log.read_text(errors="replace") if log.is_file() else "(no server log)"
    return "\n".join(text.splitlines()[-lines:])


def run(command, what, log=None, **options):
    """Run one command to its end; a non-zero exit or a time-out fails the fixture."""
    try:
        done = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                              timeout=COMMAND_TIMEOUT_S, **options)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{what} did not end in {COMMAND_TIMEOUT_S} s: {' '.join(map(str, command))}", pytrace=False)
    if done.returncode != 0:
        tail = f"\nserver log:\n{log_tail(log)}" if log else ""
        pytest.fail(f"{what} failed with exit code {done.returncode}: {' '.join(map(str, command))}\n"
                    f"{done.stdout}{done.stderr}{tail}", pytrace=False)
    return done


def stop(server, as_owner, bin_folder, data, log):
    """Stop a server of the fixture with pg_ctl and wait for its process to end."""
    stopping = time.monotonic()

    # Stop by pg_ctl once the postmaster has written its pid file, else by a signal to the process started
    if (data / "postmaster.pid").exists():
        run([*as_owner, bin_folder / "pg_ctl", "-D", data, "-m", "fast", "-w", "stop"], "pg_ctl stop", log,
            cwd=data.parent)
    elif server.poll() is None:
        server.terminate()

    # Wait for the process
    try:
        code = server.wait(timeout=COMMAND_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        pytest.fail(f"the server {server.pid} of {data} still runs {COMMAND_TIMEOUT_S} s after it was stopped",
                    pytrace=False)
    print(f"postgres: server stopped with exit code {code} in {time.monotonic() - stopping:.2f} s", flush=True)


@pytest.fixture(scope="module")
def postgres_url():
    """URL of a database on a PostgreSQL server of this module's own, reached through a Unix socket only."""
    started = time.monotonic()
    bin_folder = server_bin()
    as_owner, uid, gid = server_user()

    # Keep the server out of pytest's base folder
    # Another pytest session resets that folder to mode 0700, which would lock the server user out of its
    # own files, so the server gets a folder of its own in the system's temporary folder.
    base = Path(tempfile.mkdtemp(prefix="allstagesizer-postgres-"))
    data = base / "data"
    socket_folder = base / "socket"
    log = base / "server.log"
    port = free_port()
    if len(str(socket_folder / f".s.PGSQL.{port}")) > SOCKET_PATH_MAX:
        shutil.rmtree(base)
        pytest.fail(f"the socket path in {socket_folder} is longer than {SOCKET_PATH_MAX} characters; "
                    f"set TMPDIR to a shorter folder", pytrace=False)
    closed = closed_parents(base, uid)
    if closed:
        shutil.rmtree(base)
        pytest.fail(f"the server user {SUPERUSER} can't enter {', '.join(map(str, closed))}; "
                    f"set TMPDIR to a folder that every user can enter", pytrace=False)

    # Hand the folders to the server user
    for folder in (data, socket_folder):
        folder.mkdir(mode=0o700)
    for path in (base, data, socket_folder):
        os.chown(path, uid, gid)

    try:
        # Make the cluster
        print(f"postgres: initdb {bin_folder.parent.name} in {data}", flush=True)
        run([*as_owner, bin_folder / "initdb", "-D", data, "-U", SUPERUSER, "-E", "UTF8", "--locale=C",
             "--auth-local=trust", "--auth-host=reject", "--no-sync"], "initdb", cwd=base)

        # Listen on the socket only
        # The data are thrown away after the tests, so fsync is turned off to save time.
        with open(data / "postgresql.conf", "a") as conf:
            conf.write(f"\nlisten_addresses = ''\nunix_socket_directories = '{socket_folder}'\n"
                       f"port = {port}\nfsync = off\nsynchronous_commit = off\nfull_page_writes = off\n")

        # Start the server
        # The postmaster runs as a child of this process rather than under pg_ctl start, so that teardown can
        # wait for it and leaves no orphan for init to reap. Its own session keeps a Ctrl-C away from it.
        print(f"postgres: starting on {socket_folder}, port {port}", flush=True)
        with open(log, "ab") as log_file:
            server = subprocess.Popen([*as_owner, bin_folder / "postgres", "-D", data], stdin=subprocess.DEVNULL,
                                      stdout=log_file, stderr=subprocess.STDOUT, cwd=base, start_new_session=True)
        try:
            # Wait for connections
            for poll in range(1, READY_POLLS + 1):
                if server.poll() is not None:
                    pytest.fail(f"the server on {socket_folder} exited with code {server.returncode} while "
                                f"starting\nserver log:\n{log_tail(log)}", pytrace=False)
                ready = subprocess.run([bin_folder / "pg_isready", "-q", "-h", socket_folder, "-p", str(port),
                                        "-t", "2"], stdin=subprocess.DEVNULL, timeout=COMMAND_TIMEOUT_S)
                if ready.returncode == 0:
                    break
                time.sleep(POLL_PAUSE_S)
            else:
                pytest.fail(f"the server on {socket_folder} was not ready after {READY_POLLS} polls of "
                            f"pg_isready\nserver log:\n{log_tail(log)}", pytrace=False)

            # Make the database
            run([*as_owner, bin_folder / "createdb", "-h", socket_folder, "-p", str(port), "-U", SUPERUSER,
                 DATABASE], "createdb", log, cwd=base)
            print(f"postgres: server ready after {poll} polls, {time.monotonic() - started:.2f} s", flush=True)

            yield database_url(socket_folder, port)

        finally:
            stop(server, as_owner, bin_folder, data, log)

    finally:
        # Remove the server's folder
        shutil.rmtree(base, ignore_errors=True)
        if base.exists():
            pytest.fail(f"the server's folder {base} could not be removed", pytrace=False)
