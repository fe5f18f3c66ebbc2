#include "rc/spef.h"
#include "nets/nets.h"
