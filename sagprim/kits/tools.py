import os
import subprocess
from pathlib import Path


class GeneratorError(RuntimeError):
    pass


def run_tool(command, outdir, tool, env=None):
    environment = dict(os.environ, **(env or {}))
    log = outdir / f"{tool}.log"
    try:
        result = subprocess.run(command, cwd=outdir, env=environment, capture_output=True, text=True,
                                timeout=300, stdin=subprocess.DEVNULL)
    except FileNotFoundError as error:
        raise GeneratorError(f"{tool} is not on PATH ({error})") from error
    except subprocess.TimeoutExpired as error:
        raise GeneratorError(f"{tool} did not finish in 300 s: {' '.join(command)}") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise GeneratorError(f"{tool} exited {result.returncode}\n{tail(log)}")
    return log


def tail(log, lines=40):
    text = Path(log).read_text().splitlines()
    return "\n".join(text[-lines:])
