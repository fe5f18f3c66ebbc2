#include "sta/spef_check.h"
