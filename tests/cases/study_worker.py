# Worker of the shared-study test

import sys
import time

import optuna

url, study_name, worker, seed, trials = sys.argv[1:]


def objective(trial):
    trial.set_user_attr("worker", worker)
    x = trial.suggest_float("x", -10.0, 10.0)
    y = trial.suggest_int("y", 1, 8)

    # Hold each trial open briefly so that the two workers overlap
    time.sleep(0.02)
    return (x - 2.0) ** 2 + y


optuna.logging.set_verbosity(optuna.logging.WARNING)
study = optuna.load_study(study_name=study_name, storage=url,
                          sampler=optuna.samplers.TPESampler(seed=int(seed)))
study.optimize(objective, n_trials=int(trials))
print(f"{worker}: {trials} trials done", flush=True)
