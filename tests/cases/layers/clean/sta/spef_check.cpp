#include "characterise/kit.h"
#include "rc/spef.h"
