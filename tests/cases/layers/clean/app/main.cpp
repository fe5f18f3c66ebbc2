#include "nets/ceff.h"
#include "sta/spef_check.h"
