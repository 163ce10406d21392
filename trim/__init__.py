from .procedure import TrimError, search, fraction
