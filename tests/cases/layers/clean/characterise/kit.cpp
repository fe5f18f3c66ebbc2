#include "characterise/kit.h"
#include "rc/tree.h"
