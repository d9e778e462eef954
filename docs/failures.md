# Design failures

Each design failure met while building Fritfold: what failed, its cause, its fix.

